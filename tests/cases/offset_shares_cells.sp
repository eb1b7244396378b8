* ----------------------------------------------------------------------
* offset_shares_cells.sp -- two-level netlist for the offset probe tests
* ----------------------------------------------------------------------
.subckt biquad in out vdd vss
xamp in mid vdd vss amp
xbuf1 mid out vdd vss buffer gain=1
xbuf2 mid spare vdd vss buffer gain=2
xr1 out vss vss sky130_fd_pr__res_high_po_0p35 l=10 $ load
.ends biquad

.subckt amp in out vdd vss
xm1 out in tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ input
xm2 out out vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrt tail vss vss sky130_fd_pr__res_high_po_0p35 l=4.06
ccomp out vss 1p
.ends amp

.subckt buffer in out vdd vss gain=1
xm3 out in vss vss sky130_fd_pr__nfet_01v8 w={gain * 4} l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends buffer
