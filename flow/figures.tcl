# ----------------------------------------------------------------------
# figures.tcl -- routing and slack figures of the final layout
# ----------------------------------------------------------------------
# This script runs under the flow's 'make run', which supplies the
# corners, libraries and folders of the run.

# corners and layout
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# The derate is set again after the SDC, so the figures keep the 5% even
# if the SDC loses it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# routing
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc eq "NULL"} {
    error "6_final.odb holds no DRC markers from detailed routing"
}
puts "figure drc_markers [$drc getMarkerCount]"
puts "figure antenna_nets [check_antennas]"

# slack
foreach corner $::env(CORNERS) {
    puts [format "figure setup_slack %s %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts [format "figure hold_slack %s %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
