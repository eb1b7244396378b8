* ----------------------------------------------------------------------
* margin_schematic.sp -- small amplifier, schematic of the margin tests
* ----------------------------------------------------------------------

.subckt amp in out bias bias2 vdd vss
xp1  mid  bias  vdd  vdd sky130_fd_pr__pfet_01v8     w=8  l=1   $ load
xp2  out  bias  vdd  vdd sky130_fd_pr__pfet_01v8     w=8  l=1   $ output source
xn1  mid  in    tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 $ input
xn2  out  mid   vss  vss sky130_fd_pr__nfet_01v8     w=4  l=1   $ output sink
xt1  tail bias2 vss  vss sky130_fd_pr__nfet_01v8     w=8  l=2   $ tail, two units
xt2  tail bias2 vss  vss sky130_fd_pr__nfet_01v8     w=8  l=2
xrd  out  vss   vss  sky130_fd_pr__res_high_po_0p35 l=10
.ends amp

.subckt cap_pair top b0 vss
xs0  plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ switch
xu0  top plate0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cap_pair
