offset_shares -- DC sensitivity of the biquad offsets to each device's mismatch
* ----------------------------------------------------------------------
* offset_shares.sp -- output offsets by device, probed biquad
* ----------------------------------------------------------------------
* The probed netlists and the lists of probes are written by
* offset_shares.py, which runs this deck.
.include $ROOT/build/offset_shares/biquad.sp
.include $ROOT/build/offset_shares/ddccta.sp
.include $ROOT/build/offset_shares/follower_bp.sp
.include $ROOT/build/offset_shares/follower_lp.sp
.include $ROOT/build/offset_shares/follower_hp.sp
.include $ROOT/build/offset_shares/midrail.sp
.include $ROOT/build/offset_shares/bias.sp
.include $ROOT/ip/cap_pair.sp
.include $ROOT/benches/dut.sp
.include $ROOT/build/offset_shares/probes.spice
.include $ROOT/build/offset_shares/nodeset.spice

* supplies
vdd     vdd    0 dc {vdd}
vccd    vccd   0 dc {vccd}

* source at mid-rail through 50 Ohm
vsource source 0 dc 0.9
rsource source vin 50

* mismatch switch of the header, read back
vmc     mc     0 dc {MC_MM_SWITCH}

.control
* offsets and draws of this run, node voltages for the nodesets
op
print all > nodes.txt
let mc = v(mc)
let offset_lp = v(lp) - v(vin)
let offset_bp = v(bp) - v(vcm)
let offset_hp = v(hp) - v(vcm)
echo "mc $&mc"
echo "offset lp $&offset_lp"
echo "offset bp $&offset_bp"
echo "offset hp $&offset_hp"
set mismatch = $&mc

foreach device $mos_devices
  let width = @{$device}[w]
  let length = @{$device}[l]
  let shift = @{$device}[delvto]
  let vds = @{$device}[vds]
  let vdsat = @{$device}[vdsat]
  echo "mos $device $&width $&length $&shift $&vds $&vdsat"
end

foreach source $resistor_sources
  let current = i($source)
  echo "current $source $&current"
end

foreach device $resistor_devices
  let body_w = @{$device}.rbody[w]
  let body_l = @{$device}.rbody[l]
  let body_r = @{$device}.rbody[resistance]
  let head_w = @{$device}.rhead[w]
  let head_r = @{$device}.rhead[resistance]
  echo "resistor $device $&body_w $&body_l $&body_r $&head_w $&head_r"
end

* small-signal gain from each probe source to the outputs
* A 1 mHz point reads the DC gain with every capacitor open, all three
* outputs from one solve. Without the nodesets of a first run each
* operating point takes some 1700 iterations, with them about 10.
if $mismatch = 0
  if $sweep = 1
    foreach source $mos_sources $resistor_sources
      alter $source acmag=1
      ac lin 1 1e-3 1e-3
      let gain_lp = real(v(lp))
      let gain_bp = real(v(bp))
      let gain_hp = real(v(hp))
      echo "sens $source $&gain_lp $&gain_bp $&gain_hp"
      alter $source acmag=0
      destroy all
    end
  end
end
.endc
.end
