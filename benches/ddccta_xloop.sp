ddccta_xloop -- loop gain of the drawn DDCCTA's X loop opened at xs
* ----------------------------------------------------------------------
* ddccta_xloop.sp -- X loop gain of the ddccta cell, opened at xs
* ----------------------------------------------------------------------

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
ry1    sy     y1     1k
ry2    sy     y2     1k
ry3    sy     y3     1k

* X load as at the top level: R1, hp follower gate, estimated wire load
xr1    x      xm     vss    sky130_fd_pr__res_high_po_0p35 l=24.2
rret   xm     vret   100
vret   vret   0      0.9
cx     x      0      20f   $ hp follower gate
cxw    x      0      50f   $ estimated wiring of x, R1 and xs
cxs    x      0      45f   $ xs gate that the break removes from x

* Z and O as at the top level, DC held through 100 kOhm
cz     z      0      4p
cgz    z      0      20f   $ bp follower gate
rz     z      zh     100k
vzh    zh     0      0.9
co     o      0      4p
cgo    o      0      20f   $ lp follower gate
ro     o      oh     100k
voh    oh     0      0.9
rref   vref   ref    100k
vrefs  vref   0      0.9

* loop break: DC closed through the inductor, AC driven through the capacitor
lbreak x      xs     1e3
cbreak xs     inj    1
vinj   inj    0      dc 0 ac 1

xcore  y1 y2 y3 x xs z o ref ib_ddcc ib_ota vdd vss ddccta

.save v(x) v(xs)

.control
set num_threads=1
ac dec 40 1k 1g
let loop = -v(x)/v(xs)
let lmag = mag(loop)
let lph = 180 + cph(loop)*180/pi
meas ac ugf when lmag=1 fall=1
meas ac pm find lph at=ugf
let a0 = db(lmag[0])
let ugf_mhz = ugf/1e6
echo "xloop_gain_1khz_db = $&a0"
echo "xloop_ugf_mhz = $&ugf_mhz"
echo "xloop_pm_deg = $&pm"
.endc
.end
