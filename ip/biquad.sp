* ----------------------------------------------------------------------
* biquad.sp -- trimmed DDCCTA biquad, top level
* ----------------------------------------------------------------------

.subckt biquad vin vcm lp bp hp en code0 code1 code2 code3 code4 code5 code6 vdd vccd vss

* ----------------------------------------------------------------------
* Bias and power-down
* ----------------------------------------------------------------------
xbias ib_ddcc ib_ota ib_bp ib_lp ib_hp ib_vcm en on off vdd vss bias

* ----------------------------------------------------------------------
* Filter core
* ----------------------------------------------------------------------
* y1 = vin, y2 = z, y3 = o and xs = x close the biquad of Section 3 of
* High-Input Impedance Voltage-Mode Multifunction Filter Using a Single
* DDCCTA and Grounded Passive Elements.
xcore vin z o x x z o vcm_rc vcm_buf hp_in ib_ddcc ib_ota vdd vss ddccta
xcaps z o code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 vss cap_pair

* ----------------------------------------------------------------------
* Mid-rail and output followers
* ----------------------------------------------------------------------
* Each follower's sense input is tied to its output here, so that a bench
* can open the loop between the two.
xmid vcm vcm_buf vcm_buf vcm_rc ib_vcm on off vdd vss midrail
xfbp z     bp bp ib_bp on off vdd vss follower_bp
xflp o     lp lp ib_lp on off vdd vss follower_lp
xfhp hp_in hp hp ib_hp on off vdd vss follower_hp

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
cw_z       z       vss 40f $ core to banks and follower
cw_o       o       vss 40f $ core to banks and follower
cw_x       x       vss 10f $ x to xs
cw_hp_in   hp_in   vss 10f $ core to hp follower
cw_vin     vin     vss 20f $ pin to y1
cw_vcm_buf vcm_buf vss 20f $ midrail to core
cw_vcm_rc  vcm_rc  vss 10f $ midrail to core
cw_lp      lp      vss 20f $ follower to pin
cw_bp      bp      vss 20f $ follower to pin
cw_hp      hp      vss 20f $ follower to pin
cw_on      on      vss 40f $ bias to four leaves
cw_off     off     vss 40f $ bias to four leaves
cw_code_b0 code_b0 vss 15f $ buffer to both banks
cw_code_b1 code_b1 vss 15f $ buffer to both banks
cw_code_b2 code_b2 vss 15f $ buffer to both banks
cw_code_b3 code_b3 vss 15f $ buffer to both banks
cw_code_b4 code_b4 vss 15f $ buffer to both banks
cw_code_b5 code_b5 vss 15f $ buffer to both banks
cw_code_b6 code_b6 vss 15f $ buffer to both banks
.ends biquad
