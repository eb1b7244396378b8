* ----------------------------------------------------------------------
* bias.sp -- constant-gm beta-multiplier bias with start-up
* ----------------------------------------------------------------------

.subckt bias ib_ddcc ib_ota ib_f1 ib_f2 ib_f3 ib_f4 en on off vdd vss

* ----------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------
* Both nfet sources return through one strap, so rb_n is a node of its
* own for the start-up bench. The strap drop is common to mn1 and mn2 and
* cancels in the loop.

xmp1  ng    pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 80 um2 for mirror match
xmp2  pg    pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 80 um2 for mirror match

xmn1  ng    ng rb_n vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 24 um2, sigma(dVth) 0.77 mV with mn2
xmn2a pg    ng rb_p vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ K = 4 units
xmn2b pg    ng rb_p vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2c pg    ng rb_p vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2d pg    ng rb_p vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

xrb   rb_p  rb_n vss sky130_fd_pr__res_high_po_0p35 l=24                                 $ R_B, 24.8 kOhm at typical
xrs   rb_n  vss  vss sky130_fd_pr__res_high_po_0p69 l=2                                  $ source strap, 1.5 kOhm

* ----------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------
* mps1 is a weak pull-up with its gate on ng, so it conducts a few nA
* once the bias runs. In the zero state st rises and msn3 pulls pg low.
* In power-down ng is held at vss, which would turn mps1 fully on, so its
* source is opened by mpsd and st is held low by msnd.

xmpsd sd    off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ series switch, not minimum length against leakage
xmps1 st    ng  sd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak, nA once running
xmsn2 st    ng  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ overrides mps1 by 100x
xmsn3 pg    st  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ kick into the pfet gates
xmsnd st    off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ st clamp in power-down

* ----------------------------------------------------------------------
* Output mirrors, 2.5 uA a unit
* ----------------------------------------------------------------------

xmo1a ib_ddcc pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
xmo1b ib_ddcc pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo2a ib_ota  pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
xmo2b ib_ota  pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo3a ib_f1   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 10 uA
xmo3b ib_f1   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo3c ib_f1   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo3d ib_f1   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo4a ib_f2   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
xmo4b ib_f2   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmo5  ib_f3   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2.5 uA
xmo6a ib_f4   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 5 uA
xmo6b ib_f4   pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* en comes from the vccd domain. The inverters run on vdd, so on and off
* are at vdd levels, and an en at vccd = 1.62 V against vdd = 1.98 V only
* reaches the first inverter's hvt pfet.
xinven en  vss vss vdd vdd off sky130_fd_sc_hd__inv_1                                     $ level buffer
xinvon off vss vss vdd vdd on  sky130_fd_sc_hd__inv_1

* en keeper
* It is on only while off is high, so it draws nothing when en is driven
* high, and it holds en low when vccd is down and its driver floats.
xmkeep en  off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ about 10 uA against the driver

* gates to their rails
xmpgo pg   on  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ pfet gates to vdd, mirrors off
xmngo ng   off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ nfet gates to vss

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------

cw_pg pg vss 60f  $ estimated wire load, pfet gate bus to six outputs
cw_ng ng vss 10f  $ estimated wire load

.ends bias
