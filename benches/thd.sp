lowpass distortion of the biquad
* ----------------------------------------------------------------------
* thd.sp -- 150 mV peak at 500 kHz about 0.9 V into vin, lp into 2 pF
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* source through 50 Ohm, with ac 1 for the search
vsource source 0 dc 0.9 ac 1 sin(0.9 0.15 500k)
rsource source vin 50

.control
* distortion at the corner
save v(lp)
tran 2n 20u 0 4n
linearize v(lp)
wrdata thd_lp.data v(lp)
.endc
.end
