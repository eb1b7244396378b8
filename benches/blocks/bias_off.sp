bias power-down, off current and wake
* ----------------------------------------------------------------------
* bias_off.sp -- bias off current and restart on en
* ----------------------------------------------------------------------
.include $ROOT/ip/bias.sp

* supply ramp with en low, en raised at 30 us
vsup vdd 0 pwl(0 0 1u {vdd})
ven  en  0 pwl(0 0 30u 0 30.01u {vdd})

* consumer diodes
xd1 ib_ddcc ib_ddcc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ib_ota  ib_ota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ib_f1   ib_f1   0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd4 ib_f2   ib_f2   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ib_f3   ib_f3   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd6 ib_f4   ib_f4   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias ib_ddcc ib_ota ib_f1 ib_f2 ib_f3 ib_f4 en on off vdd 0 bias

.control
set num_threads=1
save v(xbias.rb_p) v(xbias.rb_n) v(xbias.st) v(xbias.pg) v(xbias.ng) i(vsup) i(ven)
tran 10n 60u 0 20n uic

let i_rb = (v(xbias.rb_p) - v(xbias.rb_n)) / 24.8e3
meas tran off_na avg i(vsup) from=20u to=29u
meas tran st_off_v max v(xbias.st) from=20u to=29u
meas tran rb_off_na max i_rb from=20u to=29u
meas tran rb_on avg i_rb from=55u to=60u
let lo = 0.95 * rb_on
meas tran t_on when i_rb = $&lo cross=1 from=30u
let off_na = -1e9 * off_na
let rb_off_na = 1e9 * rb_off_na
let wake_us = 1e6 * (t_on - 30e-6)
let rb_on_ua = 1e6 * rb_on
print off_na rb_off_na st_off_v wake_us rb_on_ua
.endc
.end
