bias start-up from 0 V supply ramps
* ----------------------------------------------------------------------
* bias_startup.sp -- bias start-up from 0 V supply ramps
* ----------------------------------------------------------------------
.include $ROOT/ip/bias.sp

* R_B is res_high_po_0p35, l = 24, 24.8 kOhm at typical

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------

vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vdead vdd_dead 0 pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------
* Bias blocks with consumer diode loads
* ----------------------------------------------------------------------

.subckt loads ib_ddcc ib_ota ib_f1 ib_f2 ib_f3 ib_f4 vss
xd1 ib_ddcc ib_ddcc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ib_ota  ib_ota  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ib_f1   ib_f1   vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd4 ib_f2   ib_f2   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ib_f3   ib_f3   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6 ib_f4   ib_f4   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends loads

xfast a1 a2 a3 a4 a5 a6 vdd_fast on_fast off_fast vdd_fast 0 bias
xlf   a1 a2 a3 a4 a5 a6 0 loads
xslow b1 b2 b3 b4 b5 b6 vdd_slow on_slow off_slow vdd_slow 0 bias
xls   b1 b2 b3 b4 b5 b6 0 loads
xdead c1 c2 c3 c4 c5 c6 vdd_dead on_dead off_dead vdd_dead 0 bias
xld   c1 c2 c3 c4 c5 c6 0 loads

* Dead-state check: the start-up gate of xdead is held at vss, so only
* the start-up device can move the bias out of its zero state.
rhold xdead.st 0 1

.control
set num_threads=1
save v(xfast.rb_p) v(xfast.rb_n) v(xslow.rb_p) v(xslow.rb_n) v(xdead.rb_p) v(xdead.rb_n)
tran 10n 200u 0 20n uic

let i_fast = (v(xfast.rb_p) - v(xfast.rb_n)) / 24.8e3
let i_slow = (v(xslow.rb_p) - v(xslow.rb_n)) / 24.8e3
let i_dead = (v(xdead.rb_p) - v(xdead.rb_n)) / 24.8e3
let tstop = 200e-6
let i_started = 1.25e-6

* Settling from the 90% supply crossing
let t90_fast = 0.9e-6
let t90_slow = 90e-6
meas tran fin_fast avg i_fast from=190u to=200u
meas tran fin_slow avg i_slow from=190u to=200u
meas tran fin_dead avg i_dead from=190u to=200u

let hi_fast = 1.05 * fin_fast
let lo_fast = 0.95 * fin_fast
let hi_slow = 1.05 * fin_slow
let lo_slow = 0.95 * fin_slow
let th_fast = 0
let tl_fast = 0
let th_slow = 0
let tl_slow = 0
meas tran th_fast when i_fast = $&hi_fast cross=last
meas tran tl_fast when i_fast = $&lo_fast cross=last
meas tran th_slow when i_slow = $&hi_slow cross=last
meas tran tl_slow when i_slow = $&lo_slow cross=last

* A bias that never starts reports the whole run length
let settle_fast = max(th_fast, tl_fast) - t90_fast
let settle_slow = max(th_slow, tl_slow) - t90_slow
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
if fin_fast < i_started
  let settle_fast = tstop
end
if fin_slow < i_started
  let settle_slow = tstop
end
let settle_dead = 0
if fin_dead < i_started
  let settle_dead = tstop
end

let settle_us_fast = settle_fast * 1e6
let settle_us_slow = settle_slow * 1e6
let settle_us_dead = settle_dead * 1e6
let i_rb_ua_fast = fin_fast * 1e6
let i_rb_ua_slow = fin_slow * 1e6
let i_rb_ua_dead = abs(fin_dead) * 1e6
print settle_us_fast settle_us_slow i_rb_ua_fast i_rb_ua_slow
print i_rb_ua_dead settle_us_dead
.endc
.end
