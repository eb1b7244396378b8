* ----------------------------------------------------------------------
* ddccta.sp -- DDCC with cascoded Z copy and degenerated OTA
* ----------------------------------------------------------------------

.subckt ddccta y1 y2 y3 x xs z o ref r1_return hp_feed ib_ddcc ib_ota vdd vss

* ----------------------------------------------------------------------
* DDCC bias
* ----------------------------------------------------------------------
xnb0   ib_ddcc ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the tails, 5 uA
xnb1   vbp    ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA into the pfet reference
xpb1   vbp    vbp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density keeps vbp above 0.25 V at ss_cold

* pfet cascode gate: replica of the cascodes sitting one resistor drop below vdd
xnb2   vbpc   ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xpb2   vbpc   vbpc    rpc    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as the pfet cascodes
xrb1   vdd    rpc     vss    sky130_fd_pr__res_high_po_0p35 l=109.5 $ 110 kOhm, 0.28 V for the X and Z sources

* nfet cascode gate: replica diode one resistor drop above vss
xpb3   vbnc   vbp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xnb3   vbnc   vbnc    rnc    vss  sky130_fd_pr__nfet_01v8  w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the nfet cascodes
xrb2   rnc    vss     vss    sky130_fd_pr__res_high_po_0p35 l=167.9 $ 168 kOhm, 0.42 V over the degenerated sinks and OTA mirror, 50 mV for xpb3 at ss, 85 C

* fold cascode gates, kept apart from the shared ones
* The DDCC fold mirror and sources need other drops than the OTA's, so both
* cascode gates have their own replica. Sharing vbpc or vbnc moves the OTA
* fold off its operating point and its gm off 60 uS.
xpb4   vbnf   vbp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xnb4   vbnf   vbnf    rnf    vss  sky130_fd_pr__nfet_01v8  w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the nfet cascodes
xrb3   rnf    vss     vss    sky130_fd_pr__res_high_po_0p35 l=94.5 $ 95 kOhm, 0.24 V over the degenerated mirror
xnb6   vbpg   ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
xpb6   vbpg   vbpg    rpg    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as pb2
xrb6   vdd    rpg     vss    sky130_fd_pr__res_high_po_0p35 l=117.6 $ 118 kOhm, 0.30 V: xnb6 keeps 50 mV at ss, 85 C, res low

* ----------------------------------------------------------------------
* DDCC input pairs
* ----------------------------------------------------------------------
* y1 and y3 sit on the output side so that x follows y1 - y2 + y3
xma1   fn     y1      sa1    vss  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion at 56 uA, wide against offset
xma2   fp     y2      sa2    vss  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion at 56 uA, wide against offset
xra    sa1    sa2     vss    sky130_fd_pr__res_high_po_1p41 l=22.2 $ 5.36 kOhm, 0.3 V full scale at 56 uA
xnta1  sa1    ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=90  l=2 nf=10   ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 56 uA tail
xnta2  sa2    ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=90  l=2 nf=10   ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 56 uA tail

xmb1   fn     y3      sb1    vss  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion at 56 uA, wide against offset
xmb2   fp     xs      sb2    vss  sky130_fd_pr__nfet_01v8_lvt w=80  l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion at 56 uA, wide against offset
xrb    sb1    sb2     vss    sky130_fd_pr__res_high_po_1p41 l=22.2 $ matches ra
xntb1  sb1    ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=90  l=2 nf=10   ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 56 uA tail
xntb2  sb2    ib_ddcc vss    vss  sky130_fd_pr__nfet_01v8_lvt w=90  l=2 nf=10   ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 56 uA tail

* ----------------------------------------------------------------------
* DDCC folded cascode
* ----------------------------------------------------------------------
xpf1   fp     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=201.6 l=2 nf=24 ad=58.46 as=58.46 pd=403.78 ps=403.78 $ 112 uA for the pairs, 8 to 14 uA left for the cascode, length of pb1
xpf2   fn     vbp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=201.6 l=2 nf=24 ad=58.46 as=58.46 pd=403.78 ps=403.78 $ matches pf1
xpc1   m1     vbpg    fp     vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.5 nf=2  ad=5.8 as=5.8 pd=40.58 ps=40.58 $ density of pb6
xpc2   gp     vbpg    fn     vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.5 nf=2  ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode
xnc1   m1     vbnf    c1     vss  sky130_fd_pr__nfet_01v8  w=22  l=0.5 nf=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ cascode
xnc2   gp     vbnf    c2     vss  sky130_fd_pr__nfet_01v8  w=22  l=0.5 nf=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ cascode
* The mirror is degenerated rather than enlarged. A large mirror gate puts a
* doublet under the X loop's unity gain; 4.5 kOhm lowers its noise current
* by about 1.6 and leaves 50 mV of Vds at 20 uA and 85 C.
xnm1   c1     m1      sm1    vss  sky130_fd_pr__nfet_01v8  w=11.2 l=1 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0 $ room for 20 uA at 85 C
xrnm1  sm1    vss     vss    sky130_fd_pr__res_high_po_0p35 l=3.52  $ 4.5 kOhm, 0.06 V at 14 uA
xnm2   c2     m1      sm2    vss  sky130_fd_pr__nfet_01v8  w=11.2 l=1 nf=2 ad=3.25 as=3.25 pd=23.0 ps=23.0 $ mirror
xrnm2  sm2    vss     vss    sky130_fd_pr__res_high_po_0p35 l=3.52  $ matches rnm1
* The compensation returns to vdd, so that gp follows the sources of mp, mpz
* and mpr and the supply does not reach z through the copies.
xcc    gp     cz      sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3 $ 4.5 pF, holds the X loop crossover with the pairs' gm
xrz    cz     vdd     vss    sky130_fd_pr__res_high_po_0p35 l=1.1  $ 1.82 kOhm, zero under the x pole

* ----------------------------------------------------------------------
* X output stage
* ----------------------------------------------------------------------
* The sink follows 2 x (9 uA - I(mpr)), so 6 uA flows a side at idle and up
* to 18 uA is sunk, 0.25 V into R1. The sink ratio is kept at 2 because the
* d node is the slowest in the loop, and a larger ratio lets it carry most
* of the drive. Each sink noise current reaches z whole, so the sinks are
* degenerated to gm Rs of about 3, sized for flicker, and still fit the
* 0.65 V floor at 18 uA. Their degeneration is bypassed from 20 MHz, so
* that the d node's lag leaves the X loop's crossover and the sink ratio
* holds there. The noise band ends at 2 MHz, a decade below.
xmp    px     gp      vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1 nf=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 against flicker, its noise reaches z
xpxc   x      vbpc    px     vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, small drain on x
xmn    nx     d       sn     vss  sky130_fd_pr__nfet_01v8  w=12  l=2 nf=2   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 x nd, 24 um2 against flicker
xrsn   sn     vss     vss    sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kOhm, 0.12 V at idle, 0.36 V at full sink
xcsn   sn     vss            sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF, 8 ns with rsn
xnxc   x      vbnc    nx     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, small drain on x

xmpr   nr     gp      vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of mp
xnr    nr     nr      vss    vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ replica current into the subtractor
xnrm   d      nr      vss    vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1:1
xpia   d      vbp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=14.4 l=2 nf=2   ad=4.18 as=4.18 pd=29.38 ps=29.38 $ 9 uA
xnd    d      d       sd     vss  sky130_fd_pr__nfet_01v8  w=6   l=2   ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA at idle, half of mn
xrsd   sd     vss     vss    sky130_fd_pr__res_high_po_0p35 l=39.2 $ twice rsn for the 1:2 sink mirror
xcsd   sd     vss            sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF, half of csn

* ----------------------------------------------------------------------
* Z copy
* ----------------------------------------------------------------------
xmpz   pz     gp      vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1 nf=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of mp
xpzc   z      vbpc    pz     vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, matches pxc
xmnz   nz     d       snz    vss  sky130_fd_pr__nfet_01v8  w=12  l=2 nf=2   ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of mn
xrsnz  snz    vss     vss    sky130_fd_pr__res_high_po_0p35 l=19.1 $ matches rsn
xcsnz  snz    vss            sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ matches csn
xnzc   z      vbnc    nz     vss  sky130_fd_pr__nfet_01v8  w=4   l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, matches nxc

* ----------------------------------------------------------------------
* OTA bias
* ----------------------------------------------------------------------
xno0   ib_ota ib_ota  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of the tail
xno1   vbpo   ib_ota  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
xpo1   vbpo   vbpo    spo    vdd  sky130_fd_pr__pfet_01v8  w=20  l=2 nf=2    ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same density as the fold sources
xrpo   vdd    spo     vss    sky130_fd_pr__res_high_po_0p35 l=19.1 $ four times rfo

* fold cascode gate: replica of the cascodes one resistor drop below vdd
xno2   vbpgo  ib_ota  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA
xpbo   vbpgo  vbpgo   rpgo   vdd  sky130_fd_pr__pfet_01v8  w=24  l=1 nf=3    ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same density as the fold cascodes
xrbo   vdd    rpgo    vss    sky130_fd_pr__res_high_po_0p35 l=59.5 $ 60 kOhm: fold-source drains 0.31 V below vdd, xno2 and xpfo share the rest

* ----------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------
* z drives the output side, so the current leaving o is -gm (v(z) - v(ref)).
* ref is a quiet DC level that the tail node follows, so one common tail
* fits under the pair and its noise cancels in the mirror.
xmo1   fo1    ref     so1    vss  sky130_fd_pr__nfet_01v8_lvt w=40  l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion
xmo2   fo2    z       so2    vss  sky130_fd_pr__nfet_01v8_lvt w=40  l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion
xro1   so1    to      vss    sky130_fd_pr__res_high_po_0p69 l=22.4 $ 11.4 kOhm a side, gm 60 uS with the pair's 1/gm
xro2   so2    to      vss    sky130_fd_pr__res_high_po_0p69 l=22.4 $ matches ro1
* The source capacitor adds a lead that cancels the fold and mirror lag of gm
* at 1.6 MHz, so that the lag does not raise Q.
xcro   so1    so2     sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.26 pF across both resistors
xnto   to     ib_ota  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=40  l=2 nf=4   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 25 uA common tail, 5 units

xpfo1  fo1    vbpo    sfo1   vdd  sky130_fd_pr__pfet_01v8  w=80  l=2 nf=8    ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 uA, 12.5 uA for the pair and 7.5 uA for the cascode
xpfo2  fo2    vbpo    sfo2   vdd  sky130_fd_pr__pfet_01v8  w=80  l=2 nf=8    ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 uA
xrfo1  vdd    sfo1   vss    sky130_fd_pr__res_high_po_1p41 l=20.6 $ 5 kOhm, 0.1 V against the fold noise
xrfo2  vdd    sfo2   vss    sky130_fd_pr__res_high_po_1p41 l=20.6 $ matches rfo1
xpco1  mo     vbpgo   fo1    vdd  sky130_fd_pr__pfet_01v8  w=36  l=1 nf=4    ad=10.44 as=10.44 pd=72.58 ps=72.58 $ cascode, 7.5 uA
xpco2  o      vbpgo   fo2    vdd  sky130_fd_pr__pfet_01v8  w=36  l=1 nf=4    ad=10.44 as=10.44 pd=72.58 ps=72.58 $ cascode
xnco1  mo     vbnc    co1    vss  sky130_fd_pr__nfet_01v8  w=9   l=1.5 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode
xnco2  o      vbnc    co2    vss  sky130_fd_pr__nfet_01v8  w=9   l=1.5 nf=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode
xnmo1  co1    mo      smo1   vss  sky130_fd_pr__nfet_01v8  w=4   l=2 nf=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror
xnmo2  co2    mo      smo2   vss  sky130_fd_pr__nfet_01v8  w=4   l=2 nf=2   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror
xrmo1  smo1   vss     vss    sky130_fd_pr__res_high_po_0p35 l=25.9 $ 26.7 kOhm, 0.2 V at 7.5 uA, gm Rs near 3 against flicker
xrmo2  smo2   vss     vss    sky130_fd_pr__res_high_po_0p35 l=25.9 $ matches rmo1

* ----------------------------------------------------------------------
* R1, hp feed and phase-lead capacitors
* ----------------------------------------------------------------------
* R1 sits beside the OTA degeneration in the layout, because gm R1 sets Q.
xr1     x      r1_return vss  sky130_fd_pr__res_high_po_0p35 l=13.3 $ 14.2 kOhm, f0 with C1 and C2
* Near its own crossover the hp follower's input loads x hard enough to
* take 25 deg from the X loop's margin, so it is fed through 30 kOhm.
xrhp    x      hp_feed   vss  sky130_fd_pr__res_high_po_0p35 l=29.2 $ 30 kOhm, pole near 90 MHz with the follower gate
xclead1 y1     z              sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.4 pF, cancels the X loop lag at f0
xclead2 o      z              sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ with xclead1, sC (y1 + o - z) into z

.ends ddccta
