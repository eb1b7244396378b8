* ----------------------------------------------------------------------
* midrail.sp -- vcm follower and reference filter with power-down
* ----------------------------------------------------------------------

.subckt midrail vcm vcm_buf vcm_sense vcm_rc ib on off vdd vss

* ----------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------
* vcm_buf returns R1 only. The OTA reference takes vcm through its own
* 8 kHz filter, so the follower's noise does not reach lp twice.

xmb0      ib      ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ unit, 0.63 uA/sq at 5 uA
xmbp      vpb     ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ pfet source leg
xmbc      vpc     ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ cascode leg

xrpb      vdd     spb     vss             sky130_fd_pr__res_high_po_0p35 l=11.6                                           $ 12.5 kOhm, 3 x rp1
xmpb      vpb     vpb     spb     vdd     sky130_fd_pr__pfet_01v8        w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58         $ a third of mp1, low density

xmpd      gd      gd      vdd     vdd     sky130_fd_pr__pfet_01v8        w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ replica of mpc1 density
xrc       gd      vpc     vss             sky130_fd_pr__res_high_po_0p35 l=71.4                                           $ 72 kOhm, f1 near 0.3 V below vdd

* ----------------------------------------------------------------------
* Folded input stage
* ----------------------------------------------------------------------

xmt1      tail    ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ tail, 4 units, 10 uA a side
xmt2      tail    ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt3      tail    ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt4      tail    ib      vss     vss     sky130_fd_pr__nfet_01v8        w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xmn1      f1      vcm_sense tail  vss     sky130_fd_pr__nfet_01v8_lvt    w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ weak inversion, sets the noise floor
xmn2      f2      vcm     tail    vss     sky130_fd_pr__nfet_01v8_lvt    w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

xrp1      vdd     sp1     vss             sky130_fd_pr__res_high_po_0p35 l=3.2                                            $ 4.2 kOhm, mp1 noise under the pair's
xrp2      vdd     sp2     vss             sky130_fd_pr__res_high_po_0p35 l=3.2
xmp1      f1      vpb     sp1     vdd     sky130_fd_pr__pfet_01v8        w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58     $ 15 uA, tail half plus fold
xmp2      f2      vpb     sp2     vdd     sky130_fd_pr__pfet_01v8        w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

xmpc1     a1      vpc     f1      vdd     sky130_fd_pr__pfet_01v8        w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ fold cascode, 5 uA
xmpc2     a2      vpc     f2      vdd     sky130_fd_pr__pfet_01v8        w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

xmn3      a1      a1      sn3     vss     sky130_fd_pr__nfet_01v8        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ small gate, high mirror pole
xmn4      a2      a1      sn4     vss     sky130_fd_pr__nfet_01v8        w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn3      sn3     vss     vss             sky130_fd_pr__res_high_po_0p35 l=23.2                                           $ 24 kOhm, cuts the mirror flicker
xrn4      sn4     vss     vss             sky130_fd_pr__res_high_po_0p35 l=23.2

* ----------------------------------------------------------------------
* Output stage into R1
* ----------------------------------------------------------------------

xm6a      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ six units in eight fingers
xm6b      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6c      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6d      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6e      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6f      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6g      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6h      vcm_buf a2      vss     vss     sky130_fd_pr__nfet_01v8        w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

xrp6      vdd     sp6     vss             sky130_fd_pr__res_high_po_0p35 l=1.1267                                         $ rpb / 6, 60 mV like rpb
xmp6a     vcm_buf vpb     sp6     vdd     sky130_fd_pr__pfet_01v8        w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ 6 x mpb, 30 uA into R1 and 2 pF
xmp6b     vcm_buf vpb     sp6     vdd     sky130_fd_pr__pfet_01v8        w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp6c     vcm_buf vpb     sp6     vdd     sky130_fd_pr__pfet_01v8        w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmp6d     vcm_buf vpb     sp6     vdd     sky130_fd_pr__pfet_01v8        w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ----------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------

xcc       a2      mz                      sky130_fd_pr__cap_mim_m3_1     w=28 l=28                                        $ 1.57 pF, p2 over the crossover
xrz       mz      vcm_buf vss             sky130_fd_pr__res_high_po_0p35 l=4.0                                            $ 4.9 kOhm, zero near 1.5 x GBW
cw_mz     mz      vss                     30f                                                                             $ estimated wire load, MIM bottom plate on the low-impedance side

* ----------------------------------------------------------------------
* Decoupling and reference filter
* ----------------------------------------------------------------------

xcvcm     vcm_buf vss                     sky130_fd_pr__cap_mim_m3_1     w=31 l=31                                        $ 2 pF decoupling of the R1 return
xrref     vcm     vcm_rc  vss             sky130_fd_pr__res_high_po_0p35 l=2009                                           $ 2 MOhm
xcref     vcm_rc  vss                     sky130_fd_pr__cap_mim_m3_1     w=70 l=70                                        $ 10 pF, 8 kHz with 2 MOhm, 20 uVrms kT/C

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* With off high the bias stops sourcing ib and vcm_buf is left undriven.

xmoff_vpb vpb     on      vdd     vdd     sky130_fd_pr__pfet_01v8        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ mpb, mp1, mp2, mp6 off, long against leakage
xmoff_a2  a2      off     vss     vss     sky130_fd_pr__nfet_01v8        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ m6 off, under 1 fF on a2
xmoff_ib  ib      off     vss     vss     sky130_fd_pr__nfet_01v8        w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ under 40 mV if the bias runs on

* The pass gate shorts the 2 MOhm while off is high, so vcm_rc tracks the
* vcm pin in power-down. The pfet's
* n-well is tied to vcm, not to vdd. That takes the well junction's
* 30 fF from vdd off vcm_rc and removes the body effect at mid-rail,
* where at 1.62 V both devices sit near threshold.
xmpass_n  vcm     off     vcm_rc  vss     sky130_fd_pr__nfet_01v8        w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58      $ carries the step from vss
xmpass_p  vcm     on      vcm_rc  vcm     sky130_fd_pr__pfet_01v8        w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 2 x the nfet, cancels its charge

.ends midrail
