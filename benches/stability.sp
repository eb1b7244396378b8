loop stability of the biquad
* ----------------------------------------------------------------------
* stability.sp -- follower loops in place, X loop opened at xs, step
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
* Leaves of the top level with the X loop opened at xs
* ----------------------------------------------------------------------
* The banks take the code from the DUT's code pins, which sit at the code
* buffers' levels (0 or vccd). 1 GH closes the loop at DC and a 1 F
* coupling injects the test signal. y2 and y3 are held at AC ground the
* same way, so that the filter's own loops through z and o stay out of the
* X loop's gain.
xbias_open ib_ddcc_o ib_ota_o ib_bp_o ib_lp_o ib_hp_o ib_vcm_o vdd on_o off_o vdd 0 bias
xcore_open vin_o y2_o y3_o x_o xs_o z_o o_o vcm_rc_o vcm_buf_o hp_in_o ib_ddcc_o ib_ota_o vdd 0 ddccta
xcaps_open z_o o_o code0 code1 code2 code3 code4 code5 code6 0 cap_pair
xmid_open  vcm vcm_buf_o vcm_rc_o ib_vcm_o on_o off_o vdd 0 midrail
xfbp_open  z_o     bp_o ib_bp_o on_o off_o vdd 0 follower_bp
xflp_open  o_o     lp_o ib_lp_o on_o off_o vdd 0 follower_lp
xfhp_open  hp_in_o hp_o ib_hp_o on_o off_o vdd 0 follower_hp

* top-level wire loads and the ADC
cw_z_open     z_o     0 40f
cw_o_open     o_o     0 40f
cw_x_open     x_o     0 10f
cw_hp_in_open hp_in_o 0 10f
clp_open lp_o 0 2p
cbp_open bp_o 0 2p
chp_open hp_o 0 2p
vvin_open mid vin_o dc 0

lbreak x_o xs_o 1g
cbreak xs_o inject 1
vinject inject 0 dc 0 ac 0
lhold_y2 z_o y2_o 1g
chold_y2 y2_o 0 1
lhold_y3 o_o y3_o 1g
chold_y3 y3_o 0 1

.control
* margins and step at the corner
save v(vin) v(z) v(o) v(x) v(lp) v(bp) v(hp) v(vcm) v(xdut.vcm_buf) v(x_o) v(xs_o)
+ v(xdut.z) v(xdut.o) v(xdut.x) v(xdut.hp_in)

* output followers, driven from vin
ac dec 100 10 2g
let a_lp = v(lp) / (v(xdut.o) - v(lp))
let a_bp = v(bp) / (v(xdut.z) - v(bp))
let a_hp = v(hp) / (v(xdut.hp_in) - v(hp))
wrdata stability_outputs.data a_lp a_bp a_hp

* vcm follower, driven from the vcm pin
alter vsource acmag=0
alter vmid acmag=1
ac dec 100 10 2g
let a_vcm = v(xdut.vcm_buf) / (v(vcm) - v(xdut.vcm_buf))
wrdata stability_vcm.data a_vcm

* X loop
alter vmid acmag=0
alter vinject acmag=1
ac dec 100 10 2g
let a_x = -v(x_o) / v(xs_o)
wrdata stability_xloop.data a_x

* step of the whole filter
* The loop-break parts of the open copy are shrunk first, because 1 GH
* and 1 F slow the transient twentyfold.
alter lbreak=1n
alter cbreak=1f
alter lhold_y2=1n
alter chold_y2=1f
alter lhold_y3=1n
alter chold_y3=1f
tran 5n 12u 0 10n
linearize v(lp)
wrdata stability_step.data v(lp)
.endc
.end
