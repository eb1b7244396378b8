* ----------------------------------------------------------------------
* follower_hp.sp -- hp output follower with power-down
* ----------------------------------------------------------------------

.subckt follower_hp in out sense ib on off vdd vss

* ----------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------
* The hp follower runs at ib = 2.5 uA. The drop across rc halves, and mp1
* keeps only 0.11 V against a Vdsat of 0.085 V at ff, 85 C and 1.62 V.

xmb0      ib   ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ unit, 0.31 uA/sq at 2.5 uA
xmbp      vpb  ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ pfet source leg
xmbc      vpc  ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ cascode leg

xrpb      vdd  spb  vss       sky130_fd_pr__res_high_po_0p35 l=11.6                                            $ 12.5 kOhm, 3 x rp1
xmpb      vpb  vpb  spb  vdd  sky130_fd_pr__pfet_01v8        w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ a third of mp1, low density

xmpd      gd   gd   vdd  vdd  sky130_fd_pr__pfet_01v8        w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ replica of mpc1 density
xrc       gd   vpc  vss       sky130_fd_pr__res_high_po_0p35 l=71.4                                            $ 72 kOhm, f1 near 0.3 V below vdd

* ----------------------------------------------------------------------
* Folded input stage
* ----------------------------------------------------------------------

xmt1      tail ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ tail, 4 units, 5 uA a side
xmt2      tail ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3      tail ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4      tail ib   vss  vss  sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmn1      f1   sense tail vss  sky130_fd_pr__nfet_01v8_lvt    w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58    $ weak inversion, sets the noise floor
xmn2      f2   in   tail vss  sky130_fd_pr__nfet_01v8_lvt    w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

xrp1      vdd  sp1  vss       sky130_fd_pr__res_high_po_0p35 l=3.2                                             $ 4.2 kOhm, mp1 noise under the pair's
xrp2      vdd  sp2  vss       sky130_fd_pr__res_high_po_0p35 l=3.2
xmp1      f1   vpb  sp1  vdd  sky130_fd_pr__pfet_01v8        w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58      $ 7.5 uA, tail half plus fold
xmp2      f2   vpb  sp2  vdd  sky130_fd_pr__pfet_01v8        w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

xmpc1     a1   vpc  f1   vdd  sky130_fd_pr__pfet_01v8        w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ fold cascode, 2.5 uA
xmpc2     a2   vpc  f2   vdd  sky130_fd_pr__pfet_01v8        w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xmn3      a1   a1   sn3  vss  sky130_fd_pr__nfet_01v8        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ small gate, high mirror pole
xmn4      a2   a1   sn4  vss  sky130_fd_pr__nfet_01v8        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3      sn3  vss  vss       sky130_fd_pr__res_high_po_0p35 l=23.2                                            $ 24 kOhm, cuts the mirror flicker
xrn4      sn4  vss  vss       sky130_fd_pr__res_high_po_0p35 l=23.2

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------

xm6a      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ three units in eight fingers
xm6b      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm6c      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm6d      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm6e      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm6f      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm6g      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xm6h      out  a2   vss  vss  sky130_fd_pr__nfet_01v8        w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

xrp6      vdd  sp6  vss       sky130_fd_pr__res_high_po_0p35 l=3.2213                                          $ rpb / 3, 60 mV like rpb
xmp6a     out  vpb  sp6  vdd  sky130_fd_pr__pfet_01v8        w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58        $ 3 x mpb, 7.5 uA, only pull-up of out
xmp6b     out  vpb  sp6  vdd  sky130_fd_pr__pfet_01v8        w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmp6c     out  vpb  sp6  vdd  sky130_fd_pr__pfet_01v8        w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmp6d     out  vpb  sp6  vdd  sky130_fd_pr__pfet_01v8        w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* ----------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------

xcc       a2   mz             sky130_fd_pr__cap_mim_m3_1     w=32 l=32                                         $ 2.05 pF, p2 over the crossover
xrz       mz   out  vss       sky130_fd_pr__res_high_po_0p35 l=16                                              $ 16.9 kOhm, grows with 1/gm6
cw_mz     mz   vss            30f                                                                              $ estimated wire load, MIM bottom plate on the low-impedance side

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* With off high the bias stops sourcing ib and out is left undriven.

xmoff_vpb vpb  on   vdd  vdd  sky130_fd_pr__pfet_01v8        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mpb, mp1, mp2, mp6 off, long against leakage
xmoff_a2  a2   off  vss  vss  sky130_fd_pr__nfet_01v8        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ m6 off, under 1 fF on a2
xmoff_ib  ib   off  vss  vss  sky130_fd_pr__nfet_01v8        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ under 40 mV if the bias runs on

.ends follower_hp
