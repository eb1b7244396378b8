wake from power-down and power-on settling of the biquad
* ----------------------------------------------------------------------
* wake.sp -- en raised after the supply ramp, and en high from power-on
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp

* supplies ramped from 0 V
vdd  vdd  0 pwl(0 0 1u {vdd})
vccd vccd 0 pwl(0 0 1u {vccd})

* vin held at 1.0 V through 50 Ohm
vsource source 0 dc 1.0
rsource source vin 50

.control
set num_threads=1
save v(vdd) v(en) v(lp)

* en raised 5 us after the ramp
alter @venable[pwl] = [ 0 0 6u 0 6.01u 1 ]
tran 10n 46u 0 20n uic
wrdata wake.data v(en) v(lp)

* en high from power-on
alter @venable[pwl] = [ 0 1 1 1 ]
reset
tran 20n 250u 0 100n uic
wrdata poweron.data v(vdd) v(lp)
.endc
.end
