lowpass distortion of the biquad over its input range
* ----------------------------------------------------------------------
* thd_range.sp -- 250 mV peak at 500 kHz about 0.9 V, lp into 2 pF
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/code_search.sp

* input range, peak
.param amp=0.25
bpeak peak 0 v = {amp}

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* source through 50 Ohm, with ac 1 for the search
vsource source 0 dc 0.9 ac 1 sin(0.9 {amp} 500k)
rsource source vin 50

.control
* distortion at the corner
save v(lp) v(peak)
tran 2n 20u 0 4n
let input_peak_mv = v(peak)[0] * 1e3
print input_peak_mv
linearize v(lp)
wrdata thd_lp.data v(lp)
.endc
.end
