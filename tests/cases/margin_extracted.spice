* amp, extracted style: renumbered fingers, swapped drain and source, dummies
.subckt amp in out bias bias2 vdd vss
X0 tail in mid vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=1
X2 vdd bias mid vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X3 mid in tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X5 vss bias2 tail vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=2
X7 out mid vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X8 tail bias2 vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X9 tail bias2 vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X10 out xrd_1 vss sky130_fd_pr__res_high_po_0p35 l=5
X11 xrd_1 vss vss sky130_fd_pr__res_high_po_0p35 l=5
C0 mid vss 1.2f
C1 out vss 3.4f
.ends amp

.subckt cap_bank top b0 vss
xs0  plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xu0  top plate0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends cap_bank

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
