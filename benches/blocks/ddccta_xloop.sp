ddccta_xloop -- loop gain of the DDCC X loop opened at xs
* ----------------------------------------------------------------------
* ddccta_xloop.sp -- X loop gain at the xs break, lags at f0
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

* inputs at mid-rail through 1 kOhm
vy     sy     0      0.9
vy1    sy1    0      dc 0.9 ac 0
ry1    sy1    y1     1k
ry2    sy     y2     1k
ry3    sy     y3     1k

* X load as at the top level: R1 and the hp feed inside the core, R1
* returned at 0.9 V, the hp follower gate on the feed
rret   r1_return vret 100
vret   vret   0      0.9
chp    hp_feed 0     20f   $ hp follower gate
cxt    x      0      10f   $ estimated tie of x to xs outside the core

* Z and O as at the top level, DC held through 100 kOhm
cz     z      0      6.5p
cgz    z      0      20f   $ bp follower gate
rz     z      zh     100k
vzh    zh     0      0.9
co     o      0      6.5p
cgo    o      0      20f   $ lp follower gate
ro     o      oh     100k
voh    oh     0      0.9
rref   vref   ref    100k
vrefs  vref   0      0.9

* loop break: 0 V from x to xs and a current into x, each driven in turn
vbreak x      xs     dc 0 ac 0
ibreak 0      x      dc 0 ac 0

* Z current read in vzm, with the current of both lead MIMs
vzm    zc     z      0

xcore  y1 y2 y3 x xs zc o ref r1_return hp_feed ib_ddcc ib_ota vdd vss ddccta

.save v(x) v(xs) v(y1) i(vzm) i(vbreak)

.control
set num_threads=1
* loop gain, read by ddccta_xloop_post.py
alter vbreak acmag=1
ac dec 40 1k 1g
wrdata xloop_voltage.data v(x) v(xs)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 1k 1g
wrdata xloop_current.data i(vbreak)
alter ibreak acmag=0

* closed loop lag of x behind y1
alter vy1 ac = 1
ac lin 1 1.6e6 1.6e6
let lag = -cph(v(x)/v(y1))*180/pi
let lag0 = lag
echo "x_lag_deg_1p6mhz = $&lag0"

* core lag: Z current with the lead MIMs' current, against y1
* z and o are held at AC ground here, so that the y1 MIM adds sC y1 to
* the Z current and the o MIM adds nothing.
alter cz = 1
alter co = 1
ac lin 1 1.6e6 1.6e6
let core = i(vzm) / v(y1)
let core_lag = -cph(core)*1000
let core_lag0 = core_lag
echo "core_lag_mrad_1p6mhz = $&core_lag0"

* the same at the trim condition, 27 C and 1.8 V
alter vsup dc = 1.8
option temp = 27
ac lin 1 1.6e6 1.6e6
let trim = i(vzm) / v(y1)
let trim_lag = -cph(trim)*1000
let trim_lag0 = trim_lag
echo "core_lag_trim_mrad = $&trim_lag0"
.endc
.end
