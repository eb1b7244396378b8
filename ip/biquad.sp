* ----------------------------------------------------------------------
* biquad.sp -- trimmed DDCCTA biquad, top level
* ----------------------------------------------------------------------

.subckt biquad vin vcm lp bp hp code0 code1 code2 code3 code4 code5 code6 vdd vccd vss

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias ib_ddcc ib_ota ib_bp ib_lp ib_hp ib_vcm vdd vss bias

* ----------------------------------------------------------------------
* Filter core
* ----------------------------------------------------------------------
* y1 = vin, y2 = z, y3 = o and xs = x close the biquad of Section 3 of
* High-Input Impedance Voltage-Mode Multifunction Filter Using a Single
* DDCCTA and Grounded Passive Elements.
xcore vin z o x x z o vcm_rc ib_ddcc ib_ota vdd vss ddccta

xr1 x vcm_buf vss sky130_fd_pr__res_high_po_0p35 l=13.3 $ R1 14.2 kOhm
xclead1 vin z sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF lead, cancels the X loop lag at f0
xclead2 o z sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ with xclead1, sC (vin + o - z) into z

xbank1 z code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 vss cap_bank $ C1
xbank2 o code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 vss cap_bank $ C2

* ----------------------------------------------------------------------
* Mid-rail
* ----------------------------------------------------------------------
* vcm_buf returns R1 only. The OTA reference takes vcm through its own
* 8 kHz filter, so the vcm follower's noise does not reach lp twice.
xfvcm vcm vcm_buf ib_vcm vdd vss follower units=6 wc=28 lz=4.0 $ 70 uA, 30 uA output stage into R1 and 2 pF
xcvcm vcm_buf vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF decoupling of the R1 return

xrref vcm vcm_rc vss sky130_fd_pr__res_high_po_0p35 l=2009 $ 2 MOhm
xcref vcm_rc vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, 8 kHz with 2 MOhm, 20 uVrms kT/C

* ----------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------
* The bp follower runs at twice the bias, because its lag enters the trim.
xfbp z bp ib_bp vdd vss follower units=3 wc=32 lz=6.5    $ 110 uA at 10 uA, its lag at f0 enters the trim
xflp o lp ib_lp vdd vss follower units=3 wc=34 lz=7.5     $ 55 uA, 2.3 pF Cc keeps p2 over the crossover
xfhp hp_in hp ib_hp vdd vss follower units=3 wc=32 lz=14 $ 28 uA at 2.5 uA, Rz grows with 1/gm6

* Near its own crossover the hp follower's input loads x hard enough to
* take 25 deg from the X loop's margin, so it is fed through 30 kOhm.
xrhp x hp_in vss sky130_fd_pr__res_high_po_0p35 l=29.2 $ 30 kOhm, pole near 90 MHz with the follower gate

* ----------------------------------------------------------------------
* Code buffers
* ----------------------------------------------------------------------
* Non-inverting, so that a bit of 1 turns its switches on in both banks.
xbuf0 code0 vss vss vccd vccd code_b0 sky130_fd_sc_hd__buf_1
xbuf1 code1 vss vss vccd vccd code_b1 sky130_fd_sc_hd__buf_1
xbuf2 code2 vss vss vccd vccd code_b2 sky130_fd_sc_hd__buf_1
xbuf3 code3 vss vss vccd vccd code_b3 sky130_fd_sc_hd__buf_1
xbuf4 code4 vss vss vccd vccd code_b4 sky130_fd_sc_hd__buf_1
xbuf5 code5 vss vss vccd vccd code_b5 sky130_fd_sc_hd__buf_1
xbuf6 code6 vss vss vccd vccd code_b6 sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
cw_z       z       vss 40f $ estimated wire load, core to bank and follower
cw_o       o       vss 40f $ estimated wire load, core to bank and follower
cw_x       x       vss 30f $ estimated wire load, core to R1 and the hp resistor
cw_hp_in   hp_in   vss 10f $ estimated wire load
cw_vin     vin     vss 20f $ estimated wire load, pin to y1
cw_vcm_buf vcm_buf vss 20f $ estimated wire load
cw_vcm_rc  vcm_rc  vss 10f $ estimated wire load
cw_lp      lp      vss 20f $ estimated wire load, follower to pin
cw_bp      bp      vss 20f $ estimated wire load, follower to pin
cw_hp      hp      vss 20f $ estimated wire load, follower to pin
cw_code_b0 code_b0 vss 15f $ estimated wire load, buffer to both banks
cw_code_b1 code_b1 vss 15f $ estimated wire load, buffer to both banks
cw_code_b2 code_b2 vss 15f $ estimated wire load, buffer to both banks
cw_code_b3 code_b3 vss 15f $ estimated wire load, buffer to both banks
cw_code_b4 code_b4 vss 15f $ estimated wire load, buffer to both banks
cw_code_b5 code_b5 vss 15f $ estimated wire load, buffer to both banks
cw_code_b6 code_b6 vss 15f $ estimated wire load, buffer to both banks
.ends biquad
