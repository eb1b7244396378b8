ddccta_ota -- OTA transconductance, linear range and output conductances
* ----------------------------------------------------------------------
* ddccta_ota.sp -- OTA gm, linear range, output conductances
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

* DDCC inputs at mid-rail, X loop closed with R1 inside the core
vy     sy     0      0.9
ry1    sy     y1     1k
ry2    sy     y2     1k
ry3    sy     y3     1k
rret   r1_return vret 100
vret   vret   0      0.9
chp    hp_feed 0     20f   $ hp follower gate

* z and o forced, currents read in their sources
vzs    zs     0      dc 0.9 ac 0
viz    z      zs     0
vos    os     0      0.9
vio    o      os     0
* copy of the o MIM from z, whose current is taken from i(vio)
xcopy  lc     z      sky130_fd_pr__cap_mim_m3_1 w=14 l=14
vlc    lc     0      0
rref   vref   ref    100k
cref   ref    0      10p   $ mid-rail filter capacitor
vrefs  vref   0      0.9

xcore  y1 y2 y3 x x z o ref r1_return hp_feed ib_ddcc ib_ota vdd vss ddccta

.save i(viz) i(vio) i(vlc) v(z)

.control
set num_threads=1

* gm and its range against z
dc vzs 0.64 1.16 0.002
let iout = i(vio)
let gm = -deriv(iout)
let gm0 = gm[130]
let gmus = gm0*1e6
echo "ota_gm_us = $&gmus"
let dev = abs(gm[105,155]/gm0-1)
let devmax = vecmax(dev)*100
echo "ota_gm_dev_50mv_pct = $&devmax"
let ilow = abs(iout[5])*1e6
let ihigh = abs(iout[255])*1e6
echo "ota_i_minus250mv_ua = $&ilow"
echo "ota_i_plus250mv_ua = $&ihigh"
let gz = deriv(i(viz))
let gz0 = abs(gz[130])*1e6
let gzmax = vecmax(abs(gz[5,255]))*1e6
echo "go_z_us = $&gz0"
echo "go_z_max_us = $&gzmax"

* output conductance at o
dc vos 0.64 1.16 0.002
let go = deriv(i(vio))
let go0 = abs(go[130])*1e6
let gomax = vecmax(abs(go[5,255]))*1e6
echo "go_o_us = $&go0"
echo "go_o_max_us = $&gomax"

* excess phase of gm at 1.6 MHz, without the o MIM's current
alter vzs ac = 1
ac lin 1 1.6e6 1.6e6
let lag = -cph(-(i(vio) - i(vlc))/v(z))*180/pi
let lag0 = lag
echo "ota_lag_deg_1p6mhz = $&lag0"
.endc
.end
