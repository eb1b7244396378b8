bias output currents into held consumer pins
* ----------------------------------------------------------------------
* bias_dc.sp -- bias output currents at two pin voltages
* ----------------------------------------------------------------------
.include $ROOT/ip/bias.sp

* The consumer diodes are stood in for by sources holding each pin at
* 0.6 V (xlow) and 0.8 V (xhigh), the ends of the consumer diode range.
* The bias is started from a supply ramp because .op can land in the
* zero state.

vsup vdd 0 pwl(0 0 1u {vdd})

xlow  l1 l2 l3 l4 l5 l6 vdd on_low off_low vdd 0 bias
vl1 l1 0 0.6
vl2 l2 0 0.6
vl3 l3 0 0.6
vl4 l4 0 0.6
vl5 l5 0 0.6
vl6 l6 0 0.6

xhigh h1 h2 h3 h4 h5 h6 vdd on_high off_high vdd 0 bias
vh1 h1 0 0.8
vh2 h2 0 0.8
vh3 h3 0 0.8
vh4 h4 0 0.8
vh5 h5 0 0.8
vh6 h6 0 0.8

.control
set num_threads=1
tran 10n 20u 0 50n uic

meas tran i_ddcc_0p6 avg i(vl1) from=18u to=20u
meas tran i_ota_0p6  avg i(vl2) from=18u to=20u
meas tran i_f1_0p6   avg i(vl3) from=18u to=20u
meas tran i_f2_0p6   avg i(vl4) from=18u to=20u
meas tran i_f3_0p6   avg i(vl5) from=18u to=20u
meas tran i_f4_0p6   avg i(vl6) from=18u to=20u
meas tran i_ddcc_0p8 avg i(vh1) from=18u to=20u
meas tran i_ota_0p8  avg i(vh2) from=18u to=20u
meas tran i_f1_0p8   avg i(vh3) from=18u to=20u
meas tran i_f2_0p8   avg i(vh4) from=18u to=20u
meas tran i_f3_0p8   avg i(vh5) from=18u to=20u
meas tran i_f4_0p8   avg i(vh6) from=18u to=20u
meas tran i_sup      avg i(vsup) from=18u to=20u

* Supply current of one block, its six outputs included
let i_vdd_ua = abs(i_sup) / 2 * 1e6
let i_ddcc_ua_0p6 = i_ddcc_0p6 * 1e6
let i_ota_ua_0p6  = i_ota_0p6 * 1e6
let i_f1_ua_0p6   = i_f1_0p6 * 1e6
let i_f2_ua_0p6   = i_f2_0p6 * 1e6
let i_f3_ua_0p6   = i_f3_0p6 * 1e6
let i_f4_ua_0p6   = i_f4_0p6 * 1e6
let i_ddcc_ua_0p8 = i_ddcc_0p8 * 1e6
let i_ota_ua_0p8  = i_ota_0p8 * 1e6
let i_f1_ua_0p8   = i_f1_0p8 * 1e6
let i_f2_ua_0p8   = i_f2_0p8 * 1e6
let i_f3_ua_0p8   = i_f3_0p8 * 1e6
let i_f4_ua_0p8   = i_f4_0p8 * 1e6
let i_rb_ua = (v(xlow.rb_p)[length(time)-1] - v(xlow.rb_n)[length(time)-1]) / 24.8e3 * 1e6
print i_ddcc_ua_0p6 i_ota_ua_0p6 i_f1_ua_0p6 i_f2_ua_0p6 i_f3_ua_0p6 i_f4_ua_0p6
print i_ddcc_ua_0p8 i_ota_ua_0p8 i_f1_ua_0p8 i_f2_ua_0p8 i_f3_ua_0p8 i_f4_ua_0p8
print i_vdd_ua i_rb_ua
.endc
.end
