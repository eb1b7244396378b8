* ----------------------------------------------------------------------
* margin_top.sp -- top level of the margin tests
* ----------------------------------------------------------------------

.subckt biquad in out code vdd vss
xamp  in out bias bias2 vdd vss amp
xbank out code_b vss cap_pair
xbuf  code vss vss vdd vdd code_b sky130_fd_sc_hd__buf_1
xr1   out vss vss sky130_fd_pr__res_high_po_0p35 l=13.3
cw_out out vss 40f
.ends biquad
