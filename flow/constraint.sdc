# ----------------------------------------------------------------------
# constraint.sdc -- clock, ports and derate of trim_search
# ----------------------------------------------------------------------
set period 10.0
set io_share 0.2

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay  [expr {$io_share * $period}] -clock clk $inputs
set_output_delay [expr {$io_share * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
