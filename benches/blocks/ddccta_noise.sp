ddccta_noise -- lp noise of the DDCCTA in the biquad connection
* ----------------------------------------------------------------------
* ddccta_noise.sp -- lp noise in the biquad connection
* ----------------------------------------------------------------------
.include $ROOT/ip/ddccta.sp

* supply and bias
vsup   vdd    0      {vdd}
vgnd   vss    0      0
* noiseless 5 uA bench currents, so only the core's own noise is seen
iddcc  0      ib_ddcc 5u
iota   0      ib_ota  5u

* input through 1 kOhm
vin    sin    0      dc 0.9 ac 1
rin    sin    vin    1k

* R1 to a quiet 0.9 V return, hp follower gate on the feed, wiring on x
vret   r1_return 0   0.9
chp    hp_feed 0     20f   $ hp follower gate
cxw    x      0      30f   $ estimated wiring of x

* C1 and C2 as bench capacitors with their follower gates
cz     z      0      6.5p
cgz    z      0      20f   $ bp follower gate
co     o      0      6.5p
cgo    o      0      20f   $ lp follower gate

* OTA reference through 2 MOhm and 10 pF, as the mid-rail filter
rref   vref   ref    2meg
cref   ref    0      10p
vrefs  vref   0      0.9

xcore  vin z o x x z o ref r1_return hp_feed ib_ddcc ib_ota vdd vss ddccta

.control
set num_threads=1
option sparse
noise v(o) vin dec 20 1k 2e6
setplot noise2
let total_uv = onoise_total*1e6
echo "lp_noise_uvrms = $&total_uv"
.endc
.end
