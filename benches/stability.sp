loop stability of the biquad
* ----------------------------------------------------------------------
* stability.sp -- loop gains by double injection, step
* ----------------------------------------------------------------------
.include $ROOT/benches/code_pins.sp
.include $ROOT/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* source through 50 Ohm, with a 50 mV step for the transient
vsource source 0 dc 0.9 ac 1 pulse(0.9 0.95 2u 10n 10n 20u 40u)
rsource source vin 50

* mid-rail reference
vmid mid 0 dc 0.9
rvcm mid vcm 1k

* ----------------------------------------------------------------------
* Leaves of the top level with every loop broken
* ----------------------------------------------------------------------
* The leaves are placed as in biquad.sp, with a 0 V source in series and
* a current source into its driving side at each break, so that every
* loop is closed at DC and keeps the loading of both sides. Each pair is
* set to AC 1 in turn. With all of them at AC 0 the circuit is the whole
* filter, on which the trim search and the step run. For the X loop, y2
* and y3 are held at AC ground through 1 GH and 1 F, so that the filter's
* own loops through z and o stay out of its gain; otherwise the holds are
* 1 nH and 1 fF.
xbias ib_ddcc ib_ota ib_bp ib_lp ib_hp ib_vcm vdd on off vdd 0 bias
xcore vin y2 y3 x xs z o vcm_rc vcm_buf hp_in ib_ddcc ib_ota vdd 0 ddccta
xcaps z o code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 0 cap_pair
xmid  vcm vcm_buf vcm_sense vcm_rc ib_vcm on off vdd 0 midrail
xfbp  z     bp bp_sense ib_bp on off vdd 0 follower_bp
xflp  o     lp lp_sense ib_lp on off vdd 0 follower_lp
xfhp  hp_in hp hp_sense ib_hp on off vdd 0 follower_hp

* code buffers of biquad.sp
xbuf0 code0 0 0 vccd vccd code_b0 sky130_fd_sc_hd__buf_1
xbuf1 code1 0 0 vccd vccd code_b1 sky130_fd_sc_hd__buf_1
xbuf2 code2 0 0 vccd vccd code_b2 sky130_fd_sc_hd__buf_1
xbuf3 code3 0 0 vccd vccd code_b3 sky130_fd_sc_hd__buf_1
xbuf4 code4 0 0 vccd vccd code_b4 sky130_fd_sc_hd__buf_1
xbuf5 code5 0 0 vccd vccd code_b5 sky130_fd_sc_hd__buf_1
xbuf6 code6 0 0 vccd vccd code_b6 sky130_fd_sc_hd__buf_1

* wire loads of biquad.sp, and the ADC
cw_z       z       0 40f
cw_o       o       0 40f
cw_x       x       0 10f
cw_hp_in   hp_in   0 10f
cw_vin     vin     0 20f
cw_vcm_buf vcm_buf 0 20f
cw_vcm_rc  vcm_rc  0 10f
cw_lp      lp      0 20f
cw_bp      bp      0 20f
cw_hp      hp      0 20f
cw_on      on      0 40f
cw_off     off     0 40f
cw_code_b0 code_b0 0 15f
cw_code_b1 code_b1 0 15f
cw_code_b2 code_b2 0 15f
cw_code_b3 code_b3 0 15f
cw_code_b4 code_b4 0 15f
cw_code_b5 code_b5 0 15f
cw_code_b6 code_b6 0 15f
clp        lp      0 2p
cbp        bp      0 2p
chp        hp      0 2p

* breaks, driving side first
vbreak_x   x       xs        dc 0 ac 0
ibreak_x   0       x         dc 0 ac 0
vbreak_lp  lp      lp_sense  dc 0 ac 0
ibreak_lp  0       lp        dc 0 ac 0
vbreak_bp  bp      bp_sense  dc 0 ac 0
ibreak_bp  0       bp        dc 0 ac 0
vbreak_hp  hp      hp_sense  dc 0 ac 0
ibreak_hp  0       hp        dc 0 ac 0
vbreak_vcm vcm_buf vcm_sense dc 0 ac 0
ibreak_vcm 0       vcm_buf   dc 0 ac 0

lhold_y2 z y2 1n
chold_y2 y2 0 1f
lhold_y3 o y3 1n
chold_y3 y3 0 1f

.control
* margins and step at the corner
save v(lp) v(x) v(xs) v(lp_sense) v(bp) v(bp_sense) v(hp) v(hp_sense)
+ v(vcm_buf) v(vcm_sense) i(vbreak_x) i(vbreak_lp) i(vbreak_bp) i(vbreak_hp) i(vbreak_vcm)
alter vsource acmag=0

* X loop, y2 and y3 held
alter lhold_y2=1g
alter chold_y2=1
alter lhold_y3=1g
alter chold_y3=1
alter vbreak_x acmag=1
ac dec 40 1k 1g
wrdata stability_x_voltage.data v(x) v(xs)
alter vbreak_x acmag=0
alter ibreak_x acmag=1
ac dec 40 1k 1g
wrdata stability_x_current.data i(vbreak_x)
alter ibreak_x acmag=0

* followers in the whole filter
alter lhold_y2=1n
alter chold_y2=1f
alter lhold_y3=1n
alter chold_y3=1f
foreach loop lp bp hp
  alter vbreak_{$loop} acmag=1
  ac dec 40 1k 1g
  wrdata stability_{$loop}_voltage.data v({$loop}) v({$loop}_sense)
  alter vbreak_{$loop} acmag=0
  alter ibreak_{$loop} acmag=1
  ac dec 40 1k 1g
  wrdata stability_{$loop}_current.data i(vbreak_{$loop})
  alter ibreak_{$loop} acmag=0
end
alter vbreak_vcm acmag=1
ac dec 40 1k 1g
wrdata stability_vcm_voltage.data v(vcm_buf) v(vcm_sense)
alter vbreak_vcm acmag=0
alter ibreak_vcm acmag=1
ac dec 40 1k 1g
wrdata stability_vcm_current.data i(vbreak_vcm)
alter ibreak_vcm acmag=0

* step of the whole filter
tran 5n 12u 0 10n
linearize v(lp)
wrdata stability_step.data v(lp)
.endc
.end
