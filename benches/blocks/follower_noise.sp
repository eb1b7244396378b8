follower noise of the lp follower
* ----------------------------------------------------------------------
* follower_noise.sp -- follower output and input-referred noise
* ----------------------------------------------------------------------
.include $ROOT/ip/follower_lp.sp

* supply and noiseless bench bias
vsup vdd 0 {vdd}
ibias vdd ib 5u

* unity follower from 0.9 V through 50 Ohm into 2 pF
vsig src 0 dc 0.9 ac 1
rsrc src in 50
xf   in out out ib vdd 0 vdd 0 follower_lp
cl   out 0 2p

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used
option sparse
noise v(out) vsig dec 40 1k 2e6 1

* Forty points a decade from 1 kHz puts 100 kHz at index 80. meas does
* not run on noise plots, so the densities are read by index.
setplot noise1
let in_nv_1khz   = inoise_spectrum[0] * 1e9
let in_nv_100khz = inoise_spectrum[80] * 1e9
let f_check_khz  = frequency[80] / 1e3
print f_check_khz
print in_nv_1khz in_nv_100khz

setplot noise2
let out_uvrms = onoise_total * 1e6
print out_uvrms
print all > noise_devices.txt
.endc
.end
