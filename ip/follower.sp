* ----------------------------------------------------------------------
* follower.sp -- two-stage Miller unity-gain output follower
* ----------------------------------------------------------------------

.subckt follower in out ib vdd vss units=8 wc=26 lz=2.75

* ----------------------------------------------------------------------
* Instance parameters
* ----------------------------------------------------------------------
* units sets the output stage in 5 uA steps at ib = 5 uA by device
* width, so its densities, and the offset between a1 and a2, stay those
* of the eight-unit stage. Fewer units lower gm6 and the second pole, so
* wc (MIM side in um) must grow to hold the crossover under it, and lz
* (nulling resistor length in um) must keep Rz - 1/gm6 near
* 1 / (2 pi Cc 1.5 GBW). The instance lines in biquad.sp give each
* follower its values.
.param w6  = {units / 4}
.param wp6 = {5 * units}
.param lp6 = {12.568 / units - 0.968}

* ----------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------
* The pfet sources and the fold mirror are degenerated with res_high_po
* against their noise current. ib comes from the constant-gm bias and
* scales as 1/R, so each drop holds near its typical value at every
* resistor corner.

xmb0  ib   ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ unit, 0.63 uA/sq at 5 uA
xmbp  vpb  ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ pfet source leg
xmbc  vpc  ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ cascode leg

xrpb  vdd  spb vss sky130_fd_pr__res_high_po_0p35 l=11.6                                     $ 12.5 kOhm, 3 x rp1, 60 mV at 5 uA
xmpb  vpb  vpb spb vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ a third of mp1, low density for headroom at 10 uA

* The drop across rc sets f1 near 0.3 V below vdd. At 10 uA and ss_cold
* mbc runs out of Vds and vpc sits near vss, which still leaves mp1 and
* mpc1 in saturation. At 2.5 uA (hp) the drop halves and mp1 keeps only
* 0.11 V against a Vdsat of 0.085 V at ff, 85 C and 1.62 V.
xmpd  gd   gd  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ replica of mpc1 density
xrc   gd   vpc vss sky130_fd_pr__res_high_po_0p35 l=71.4                                     $ 72 kOhm

* ----------------------------------------------------------------------
* Folded input stage
* ----------------------------------------------------------------------

xmt1  tail ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ tail, 4 units, 10 uA a side
xmt2  tail ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3  tail ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4  tail ib  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmn1  f1   out tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ weak inversion, sets the noise floor
xmn2  f2   in  tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

xrp1  vdd  sp1 vss sky130_fd_pr__res_high_po_0p35 l=3.2                                      $ 4.2 kOhm, holds mp1 noise under the pair's
xrp2  vdd  sp2 vss sky130_fd_pr__res_high_po_0p35 l=3.2
xmp1  f1   vpb sp1 vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 15 uA, tail half plus fold current
xmp2  f2   vpb sp2 vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

xmpc1 a1   vpc f1  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ fold cascode, 5 uA
xmpc2 a2   vpc f2  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xmn3  a1   a1  sn3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ small gate keeps the mirror pole high
xmn4  a2   a1  sn4 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3  sn3  vss vss sky130_fd_pr__res_high_po_0p35 l=23.2                                     $ 24 kOhm, 0.12 V, cuts the mirror flicker
xrn4  sn4  vss vss sky130_fd_pr__res_high_po_0p35 l=23.2

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------

xm6a  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}  $ eight fingers, 2.5 uA/um at 5 uA, gm6 sets p2 into 2 pF
xm6b  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}
xm6c  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}
xm6d  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}
xm6e  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}
xm6f  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}
xm6g  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}
xm6h  out  a2  vss vss sky130_fd_pr__nfet_01v8 w={w6} l=0.5 ad={0.29*w6} as={0.29*w6} pd={2*w6+0.58} ps={2*w6+0.58}

xrp6  vdd  sp6 vss sky130_fd_pr__res_high_po_0p35 l={lp6}                                   $ rpb / units, 60 mV like rpb
xmp6a out  vpb sp6 vdd sky130_fd_pr__pfet_01v8 w={wp6} l=1 ad={0.29*wp6} as={0.29*wp6} pd={2*wp6+0.58} ps={2*wp6+0.58}  $ units x mpb, the only pull-up of out
xmp6b out  vpb sp6 vdd sky130_fd_pr__pfet_01v8 w={wp6} l=1 ad={0.29*wp6} as={0.29*wp6} pd={2*wp6+0.58} ps={2*wp6+0.58}
xmp6c out  vpb sp6 vdd sky130_fd_pr__pfet_01v8 w={wp6} l=1 ad={0.29*wp6} as={0.29*wp6} pd={2*wp6+0.58} ps={2*wp6+0.58}
xmp6d out  vpb sp6 vdd sky130_fd_pr__pfet_01v8 w={wp6} l=1 ad={0.29*wp6} as={0.29*wp6} pd={2*wp6+0.58} ps={2*wp6+0.58}

* ----------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------

xcc   a2   mz  sky130_fd_pr__cap_mim_m3_1 w={wc} l={wc}                                       $ 2 fF/um2, 1.35 pF at wc = 26
xrz   mz   out vss sky130_fd_pr__res_high_po_0p35 l={lz}                                     $ 0.96 kOhm + 0.99 kOhm/um, zero near 1.5 x GBW
cw_mz mz   vss 30f  $ estimated wire load, MIM bottom plate on the low-impedance side

.ends follower
