loop stability of the biquad
* ----------------------------------------------------------------------
* stability.sp -- loop gains by double injection, step
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* source through 50 Ohm, with a 50 mV step for the transient
vsource source 0 dc 0.9 ac 1 pulse(0.9 0.95 2u 10n 10n 20u 40u)
rsource source vin 50

* ----------------------------------------------------------------------
* Leaves of the top level with every loop broken
* ----------------------------------------------------------------------
* A 0 V source in series and a current source into its driving side sit at
* each break, so that every loop is closed at DC and keeps the loading of
* both sides. Each pair is set to AC 1 in turn. The banks take the code
* from the DUT's code pins, which sit at the code buffers' levels (0 or
* vccd). For the X loop, y2 and y3 are held at AC ground through 1 GH and
* 1 F, so that the filter's own loops through z and o stay out of its gain.
* The holds are then shorted for the followers, which see the whole filter.
xbias_open ib_ddcc_o ib_ota_o ib_bp_o ib_lp_o ib_hp_o ib_vcm_o vdd on_o off_o vdd 0 bias
xcore_open vin_o y2_o y3_o x_o xs_o z_o o_o vcm_rc_o vcm_o hp_in_o ib_ddcc_o ib_ota_o vdd 0 ddccta
xcaps_open z_o o_o code0 code1 code2 code3 code4 code5 code6 0 cap_pair
xmid_open  vcm vcm_o vcm_sense_o vcm_rc_o ib_vcm_o on_o off_o vdd 0 midrail
xfbp_open  z_o     bp_o bp_sense_o ib_bp_o on_o off_o vdd 0 follower_bp
xflp_open  o_o     lp_o lp_sense_o ib_lp_o on_o off_o vdd 0 follower_lp
xfhp_open  hp_in_o hp_o hp_sense_o ib_hp_o on_o off_o vdd 0 follower_hp

* top-level wire loads and the ADC
cw_z_open       z_o       0 40f
cw_o_open       o_o       0 40f
cw_x_open       x_o       0 10f
cw_hp_in_open   hp_in_o   0 10f
cw_vcm_open     vcm_o     0 20f
cw_vcm_rc_open  vcm_rc_o  0 10f
cw_lp_open      lp_o      0 20f
cw_bp_open      bp_o      0 20f
cw_hp_open      hp_o      0 20f
clp_open        lp_o      0 2p
cbp_open        bp_o      0 2p
chp_open        hp_o      0 2p
vvin_open mid vin_o dc 0

* breaks, driving side first
vbreak_x   x_o       xs_o        dc 0 ac 0
ibreak_x   0         x_o         dc 0 ac 0
vbreak_lp  lp_o      lp_sense_o  dc 0 ac 0
ibreak_lp  0         lp_o        dc 0 ac 0
vbreak_bp  bp_o      bp_sense_o  dc 0 ac 0
ibreak_bp  0         bp_o        dc 0 ac 0
vbreak_hp  hp_o      hp_sense_o  dc 0 ac 0
ibreak_hp  0         hp_o        dc 0 ac 0
vbreak_vcm vcm_o     vcm_sense_o dc 0 ac 0
ibreak_vcm 0         vcm_o       dc 0 ac 0

lhold_y2 z_o y2_o 1g
chold_y2 y2_o 0 1
lhold_y3 o_o y3_o 1g
chold_y3 y3_o 0 1

.control
* margins and step at the corner
save v(lp) v(x_o) v(xs_o) v(lp_o) v(lp_sense_o) v(bp_o) v(bp_sense_o) v(hp_o) v(hp_sense_o)
+ v(vcm_o) v(vcm_sense_o) i(vbreak_x) i(vbreak_lp) i(vbreak_bp) i(vbreak_hp) i(vbreak_vcm)

* X loop, y2 and y3 held
alter vbreak_x acmag=1
ac dec 40 1k 1g
wrdata stability_x_voltage.data v(x_o) v(xs_o)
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
foreach loop lp bp hp vcm
  alter vbreak_{$loop} acmag=1
  ac dec 40 1k 1g
  wrdata stability_{$loop}_voltage.data v({$loop}_o) v({$loop}_sense_o)
  alter vbreak_{$loop} acmag=0
  alter ibreak_{$loop} acmag=1
  ac dec 40 1k 1g
  wrdata stability_{$loop}_current.data i(vbreak_{$loop})
  alter ibreak_{$loop} acmag=0
end

* step of the whole filter
tran 5n 12u 0 10n
linearize v(lp)
wrdata stability_step.data v(lp)
.endc
.end
