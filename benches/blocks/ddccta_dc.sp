ddccta_dc -- DC transfer, Z tracking and pair ranges of the DDCCTA
* ----------------------------------------------------------------------
* ddccta_dc.sp -- DC transfer, Z tracking and pair ranges
* ----------------------------------------------------------------------
.include $ROOT/ip/ddccta.sp

* supply and bias
vsup   vdd    0      {vdd}
vgnd   vss    0      0
* 5 uA each at typical, following 1/R of res_high_po like the bias block
vbr    br     0      0.5
xrbias br     brm    vss    sky130_fd_pr__res_high_po_0p35 l=99.5
vbm    brm    0      0
fbd    0      ib_ddcc vbm   1
fbo    0      ib_ota  vbm   1

* inputs through 1 kOhm source impedance
vy1    sy1    0      0.9
vy3    sy3    0      0.9
.param follow_a=0 follow_b=0
by2    sy2    0      v = follow_b*v(sy3) + (1-follow_b)*0.9
bxs    sxs    0      v = follow_a*v(sy1) + (1-follow_a)*0.9
ry1    sy1    y1     1k
ry2    sy2    y2     1k
ry3    sy3    y3     1k
rxs    sxs    xsopen 1k

* X load: R1 inside the core, returned at 0.9 V through 100 Ohm
vix    r1_return xr  0
rret   xr     vret   100
vret   vret   0      0.9
chp    hp_feed 0     20f   $ hp follower gate

* Z and O held at 0.9 V so that their DC currents can be read
viz    z      zh     0
vzh    zh     0      0.9
vio    o      oh     0
voh    oh     0      0.9
rref   vref   ref    100k
vrefs  vref   0      0.9

* loop closed: xs on x, opened: xs on its own source
* With the loop opened, the other pair takes the opposite differential, so the
* folded cascode stays at its operating point while each pair is swept.
xcore  y1 y2 y3 x xsn z o ref r1_return hp_feed ib_ddcc ib_ota vdd vss ddccta
rclose x      xsn    1
ropen  xsopen xsn    1e12

.save v(x) i(vix) i(viz) i(vsup) v(xcore.sa1) v(xcore.sa2) v(xcore.sb1) v(xcore.sb2)

.control
set num_threads=1

* idle
op
let idd = -i(vsup)*1e6
let xoff = (v(x)-0.9)*1e3
echo "idd_ua = $&idd"
echo "x_offset_mv = $&xoff"

* y1 sweep
dc vy1 0.65 1.15 0.01
let vx = v(x)
let gy1 = (vx[50]-vx[0])/0.5
let ratio1 = (i(viz)[50]-i(viz)[0])/(i(vix)[50]-i(vix)[0])
let slope = deriv(vx)
let smin = vecmin(slope)
let smax = vecmax(slope)
echo "x_gain_y1 = $&gy1"
echo "z_x_ratio = $&ratio1"
echo "x_slope_min_y1 = $&smin"
echo "x_slope_max_y1 = $&smax"
* y3 sweep
dc vy3 0.65 1.15 0.01
let vx3 = v(x)
let gy3 = (vx3[50]-vx3[0])/0.5
let ratio3 = (i(viz)[50]-i(viz)[0])/(i(vix)[50]-i(vix)[0])
echo "x_gain_y3 = $&gy3"
echo "z_x_ratio_y3 = $&ratio3"

* pair ranges with the X loop opened, +/-250 mV inside the sweep ends
alter rclose 1e12
alter ropen 1
alterparam follow_a=1
reset
dc vy1 0.64 1.16 0.01
let da = deriv(v(xcore.sa1)-v(xcore.sa2))
let db = deriv(v(xcore.sb2)-v(xcore.sb1))
let ea = abs(da[1,51]/da[26]-1)
let eb = abs(db[1,51]/db[26]-1)
let worst_a = vecmax(ea)*100
let worst_b = vecmax(eb)*100
echo "pair_a_slope_error_pct = $&worst_a"
echo "pair_b_xs_slope_error_pct = $&worst_b"
alterparam follow_a=0
alterparam follow_b=1
reset
dc vy3 0.64 1.16 0.01
let da = deriv(v(xcore.sa2)-v(xcore.sa1))
let db = deriv(v(xcore.sb1)-v(xcore.sb2))
let ea = abs(da[1,51]/da[26]-1)
let eb = abs(db[1,51]/db[26]-1)
let worst_a = vecmax(ea)*100
let worst_b = vecmax(eb)*100
echo "pair_a_y2_slope_error_pct = $&worst_a"
echo "pair_b_slope_error_pct = $&worst_b"
.endc
.end
