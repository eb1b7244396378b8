# ----------------------------------------------------------------------
# rundeck.sh -- corner table and run folders for the run tools
# ----------------------------------------------------------------------
# Sourced by corner_header, blocksim and topsim.

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# Sets fet, res, cap, vdd and temp of a named corner.
corner_conditions() {
  case $1 in
    tt)             fet=tt; res=typical; cap=typical; vdd=1.8;  temp=27 ;;
    ss_cold)        fet=ss; res=high;    cap=high;    vdd=1.62; temp=-40 ;;
    ff_hot)         fet=ff; res=low;     cap=low;     vdd=1.98; temp=85 ;;
    ss_lowres)      fet=ss; res=low;     cap=low;     vdd=1.62; temp=-40 ;;
    ff_cold)        fet=ff; res=high;    cap=high;    vdd=1.98; temp=-40 ;;
    ff_hot_lowv)    fet=ff; res=low;     cap=low;     vdd=1.62; temp=85 ;;
    ss_hot)         fet=ss; res=high;    cap=high;    vdd=1.62; temp=85 ;;
    ss_hot_lowres)  fet=ss; res=low;     cap=low;     vdd=1.62; temp=85 ;;
    *) echo "unknown corner $1" >&2; return 2 ;;
  esac
}

# kit models and conditions of a corner, with mismatch when a seed is given
corner_header() {
  local corner=$1 seed=${2:-} lib mm=0 file fet res cap vdd temp
  lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
  corner_conditions "$corner" || return
  [ -n "$seed" ] && mm=1
  echo "* corner $corner"
  echo ".param MC_MM_SWITCH=$mm MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for file in parameters_fet_$fet parameters_res_$(kit_name $res) parameters_cap_$(kit_name $cap) \
              models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
    echo ".include $lib/continuous/$file.spice"
  done
  echo ".include $lib/corners/$fet.spice"
  echo ".include $lib/corners/$fet/specialized_cells.spice"
  echo ".include $lib/rescap/res_${res}__cap_${cap}.spice"
  echo ".include $lib/rescap/res_${res}__cap_${cap}__lin.spice"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".option seed=${seed:-1}"
  echo ".temp $temp"
  echo ".param vdd=$vdd vccd=$vdd"
}

# the kit names its typical parameter files nom
kit_name() {
  case $1 in typical) echo nom ;; *) echo "$1" ;; esac
}

# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------
# Writes header.spice and .spiceinit into a fresh run folder.
prepare_run() {
  local run=$1 corner=$2 seed=${3:-}
  rm -rf "$run" && mkdir -p "$run"
  corner_header "$corner" $seed > "$run/header.spice" || return
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"
}

# Writes run.sp: the deck's title, the header and any further files, then
# the deck's body with $ROOT resolved.
assemble_deck() {
  local deck=$1 run=$2 root
  shift 2
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
  {
    head -n 1 "$deck"
    cat "$run/header.spice" "$@"
    tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
  } > "$run/run.sp"
}
