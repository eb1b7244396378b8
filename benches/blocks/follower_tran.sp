follower distortion and small-step settling
* ----------------------------------------------------------------------
* follower_tran.sp -- follower THD at 500 kHz and step settling
* ----------------------------------------------------------------------
.include $ROOT/ip/follower_bp.sp
.include $ROOT/ip/follower_lp.sp
.include $ROOT/ip/midrail.sp

vsup vdd 0 {vdd}

* ----------------------------------------------------------------------
* Sine, 150 mV peak at 500 kHz about 0.9 V
* ----------------------------------------------------------------------

vsin src_sin 0 sin(0.9 0.15 500k)
rsin src_sin in_sin 1k
isin vdd ib_sin 5u
xsin in_sin out_sin out_sin ib_sin vdd 0 vdd 0 follower_lp
clsin out_sin 0 2p

* ----------------------------------------------------------------------
* Small steps of 20 mV, lp and bp followers
* ----------------------------------------------------------------------

vstp src_stp 0 pwl(0 0.9 5u 0.9 5.001u 0.92)
rst5 src_stp in_st5 1k
ist5 vdd ib_st5 5u
xst5 in_st5 out_st5 out_st5 ib_st5 vdd 0 vdd 0 follower_lp
clst5 out_st5 0 2p
rst10 src_stp in_st10 1k
ist10 vdd ib_st10 10u
xst10 in_st10 out_st10 out_st10 ib_st10 vdd 0 vdd 0 follower_bp
clst10 out_st10 0 2p

* ----------------------------------------------------------------------
* vcm follower sourcing and sinking R1's 11 uA peak
* ----------------------------------------------------------------------
* The far end of R1 (14.2 kOhm) swings 150 mV peak at f0, as x does.

vx   x_r1 0 sin(0.9 0.15 1.6meg)
ivcm vdd ib_vcm 5u
xvcm mid_vcm buf_vcm buf_vcm rc_vcm ib_vcm vdd 0 vdd 0 midrail
vvcm mid_vcm 0 0.9
xr1  x_r1 buf_vcm 0 sky130_fd_pr__res_high_po_0p35 l=13.3

.control
set num_threads=1
save out_sin out_st5 out_st10 buf_vcm x_r1
tran 1n 12u 0 1n

fourier 500k v(out_sin)

* Harmonics over the last two periods, as a check on fourier
linearize v(out_sin)
let tw = time
let vw = v(out_sin)
let n = length(tw)
let first = n - 4000
let t2 = tw[first, n-1]
let v2 = vw[first, n-1]
let w0 = 2 * pi * 500e3
let a1 = 2 * mean(v2 * cos(w0 * t2))
let b1 = 2 * mean(v2 * sin(w0 * t2))
let h1 = sqrt(a1^2 + b1^2)
let hsum = 0
let k = 2
while k < 10
  let ak = 2 * mean(v2 * cos(k * w0 * t2))
  let bk = 2 * mean(v2 * sin(k * w0 * t2))
  let hsum = hsum + ak^2 + bk^2
  let k = k + 1
end
let thd_pct = 100 * sqrt(hsum) / h1
let out_peak_mv = h1 * 1000
print thd_pct out_peak_mv
setplot tran1

* Settling into 1% of the 20 mV step
let fin5  = v(out_st5)[length(time)-1]
let fin10 = v(out_st10)[length(time)-1]
let e5  = abs(v(out_st5) - fin5)
let e10 = abs(v(out_st10) - fin10)
meas tran t5  when e5=0.2m cross=last
meas tran t10 when e10=0.2m cross=last
meas tran pk5  max v(out_st5) from=5u to=12u
meas tran pk10 max v(out_st10) from=5u to=12u
let settle_ns_5u  = (t5 - 5e-6) * 1e9
let settle_ns_10u = (t10 - 5e-6) * 1e9
let overshoot_pct_5u  = 100 * abs(pk5 - fin5) / 0.02
let overshoot_pct_10u = 100 * abs(pk10 - fin10) / 0.02
print settle_ns_5u settle_ns_10u overshoot_pct_5u overshoot_pct_10u

* Peak R1 current and the largest move of vcm_buf over the last 2 us
meas tran bufmax max v(buf_vcm) from=10u to=12u
meas tran bufmin min v(buf_vcm) from=10u to=12u
meas tran r1max  max v(x_r1) from=10u to=12u
let r1_peak_ua = (r1max - 0.9) / 14.2e3 * 1e6
let vcm_buf_move_mv = max(bufmax - 0.9, 0.9 - bufmin) * 1000
print r1_peak_ua vcm_buf_move_mv
.endc
.end
