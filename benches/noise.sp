lowpass output noise of the biquad
* ----------------------------------------------------------------------
* noise.sp -- lowpass noise from 1 kHz to 2 MHz, with block shares
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* source at mid-rail through 50 Ohm
vsource source 0 dc 0.9 ac 1
rsource source vin 50

.control
* KLU gives wrong .noise results here, so the sparse solver is used
option sparse

* noise at the corner
noise v(lp) vsource dec 40 1k 2Meg 1
let lp_uvrms = 1e6 * onoise_total
print lp_uvrms
print all > noise_devices.txt
.endc
.end
