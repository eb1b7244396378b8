ddccta_supply -- supply injection into z and o of the DDCCTA
* ----------------------------------------------------------------------
* ddccta_supply.sp -- vdd ripple into z, o and the pfet gate lines
* ----------------------------------------------------------------------
* The DDCCTA copy with probe sources in its output branches is written by
* ddccta_supply.py, which must be run on the netlist under test first.
.include $ROOT/build/ddccta_supply/ddccta.sp
.include $ROOT/ip/bias.sp

* supply with 1 V of ripple
vsup   vdd    0      dc {vdd} ac 1
vgnd   vss    0      0

* bias block, follower legs held at 0.6 V as by their diodes
xbias  ibd    ib_ota ib_f1  ib_f2  ib_f3  ib_f4  vdd    on     off    vdd    vss    bias
vibd   ibd    ib_ddcc 0
vf1    ib_f1  0      0.6
vf2    ib_f2  0      0.6
vf3    ib_f3  0      0.6
vf4    ib_f4  0      0.6

* y1 at mid-rail, R1 to a quiet return, hp follower gate on the feed
vy1    y1     0      0.9
vret   r1_return 0   0.9
chp    hp_feed 0     20f

* z and o held at mid-rail, their currents read in viz and vio
viz    z      zh     0
vzh    zh     0      0.9
vio    o      oh     0
voh    oh     0      0.9

* OTA reference through the mid-rail filter
rref   vref   ref    2meg
cref   ref    0      10p
vrefs  vref   0      0.9

* connected as in the biquad: y2 on z, y3 on o, xs on x
xcore  y1 z o x x z o ref r1_return hp_feed ib_ddcc ib_ota vdd vss ddccta

.control
set num_threads=1

* bias check, since .op can land in the zero state
op
let bias_ddcc_ua = 1e6 * i(vibd)
print bias_ddcc_ua

* ripple of 1 V, points 0 and 15 are 100 kHz and 1.6 MHz
ac lin 16 100k 1.6Meg
let i_z       = i(viz)
let i_z_pfet  = i(v.xcore.vzp)
let i_z_nfet  = i(v.xcore.vzn)
let i_z_gates = i_z - i_z_pfet - i_z_nfet
let i_o       = i(vio)
let i_o_pfet  = i(v.xcore.vop)
let i_o_nfet  = i(v.xcore.von)
let i_o_gates = i_o - i_o_pfet - i_o_nfet

* injected current in uA/V, and each branch's share of its node's total
* A share is the branch's projection on the total, so the shares of a
* node add up to 1 while a branch that opposes the others comes out
* negative.
foreach name z z_pfet z_nfet z_gates o o_pfet o_nfet o_gates
  let current = 1e6 * mag(i_$name)
  let low = current[0]
  let high = current[15]
  echo {$name}_ua_per_v_100k = $&low
  echo {$name}_ua_per_v_1m6 = $&high
end
foreach node z o
  foreach branch pfet nfet gates
    let part = i_{$node}_$branch
    let total = i_$node
    let share = (real(part) * real(total) + imag(part) * imag(total)) / mag(total)^2
    let low = share[0]
    let high = share[15]
    echo {$node}_{$branch}_share_100k = $&low
    echo {$node}_{$branch}_share_1m6 = $&high
  end
end

* part of the ripple that each pfet gate line fails to follow
let miss_gp   = mag(v(xcore.gp) - v(vdd))
let miss_vbp  = mag(v(xcore.vbp) - v(vdd))
let miss_vbpc = mag(v(xcore.vbpc) - v(vdd))
let miss_vbpg = mag(v(xcore.vbpg) - v(vdd))
let miss_vbpo = mag(v(xcore.vbpo) - v(vdd))
let miss_vbpgo = mag(v(xcore.vbpgo) - v(vdd))
let miss_pg   = mag(v(xbias.pg) - v(vdd))
foreach line gp vbp vbpc vbpg vbpo vbpgo pg
  let miss = miss_$line
  let high = miss[15]
  echo {$line}_miss_1m6 = $&high
end
.endc
.end
