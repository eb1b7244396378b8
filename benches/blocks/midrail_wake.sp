follower and mid-rail wake from power-down
* ----------------------------------------------------------------------
* midrail_wake.sp -- vcm_rc tracking while off, wake of every output
* ----------------------------------------------------------------------
.include $ROOT/ip/follower_bp.sp
.include $ROOT/ip/follower_lp.sp
.include $ROOT/ip/follower_hp.sp
.include $ROOT/ip/midrail.sp

vsup vdd 0 {vdd}
vmid mid 0 0.9

* ----------------------------------------------------------------------
* Level buffer and bias
* ----------------------------------------------------------------------
* off falls at 10 us in 2 ns. The bias currents follow on as ideal
* sources, so a wake time read here leaves out the bias start-up.

voff  off 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
von   on  0 pwl(0 0 10u 0 10.002u {vdd})

gbp   vdd ibbp   on 0 {10u / vdd}
glp   vdd iblp   on 0 {5u / vdd}
ghp   vdd ibhp   on 0 {2.5u / vdd}
gvcm  vdd ibvcm  on 0 {5u / vdd}
gvcml vdd ibvcml on 0 {5u / vdd}

* ----------------------------------------------------------------------
* Mid-rail
* ----------------------------------------------------------------------
* The vcm pin steps from 0 to 0.9 V at 1 us while off is high. R1
* returns to 0.9 V, as x does while the core runs. The second copy has
* R1's far end held at vss until the wake, so that its vcm_buf starts
* from vss and the follower slews.

vpin  pin 0 pwl(0 0 1u 0 1.002u 0.9)
rpin  pin vcm 100

xvcm  vcm vcm_buf vcm_buf vcm_rc ibvcm on off vdd 0 midrail
xr1   vcm_buf mid 0 sky130_fd_pr__res_high_po_0p35 l=13.3

xvcml vcm vcm_buf_low vcm_buf_low vcm_rc_low ibvcml on off vdd 0 midrail
xr1l  vcm_buf_low x_low 0 sky130_fd_pr__res_high_po_0p35 l=13.3
cxl   x_low 0 30f
sxl   x_low 0 off 0 hold
.model hold sw vt={vdd / 2} vh=0.1 ron=10 roff=1e12

* ----------------------------------------------------------------------
* Output followers into 2 pF
* ----------------------------------------------------------------------

xbp   mid outbp outbp ibbp on off vdd 0 follower_bp
clbp  outbp 0 2p
xlp   mid outlp outlp iblp on off vdd 0 follower_lp
cllp  outlp 0 2p
xhp   mid outhp outhp ibhp on off vdd 0 follower_hp
clhp  outhp 0 2p

.control
set num_threads=1
save vcm vcm_rc vcm_buf vcm_buf_low outbp outlp outhp
tran 1n 25u 0 1n

* ----------------------------------------------------------------------
* vcm_rc while off
* ----------------------------------------------------------------------
let rc_error = abs(v(vcm_rc) - v(vcm))
let t_rc = 10u
meas tran t_rc when rc_error=1m cross=last from=1u to=10u
let vcm_rc_settle_ns = (t_rc - 1u) * 1e9
print vcm_rc_settle_ns

* The pass gate opens with off falling. Its charge is read as the move
* of vcm_rc against vcm over the edge.
let rc_offset = v(vcm_rc) - v(vcm)
meas tran rc_before find rc_offset at=9.9u
meas tran rc_after  find rc_offset at=10.3u
let injection_uv = (rc_after - rc_before) * 1e6
print injection_uv

* ----------------------------------------------------------------------
* Wake
* ----------------------------------------------------------------------
* Each output settles within 1 mV of its value at 25 us. A time of 0
* means it never left that band.
let last = length(time) - 1
foreach node vcm_buf vcm_buf_low outbp outlp outhp
  let final = v($node)[last]
  let wake_error = abs(v($node) - final)
  let t_wake = 10u
  meas tran t_wake when wake_error=1m cross=last from=10u
  let wake_ns = (t_wake - 10u) * 1e9
  meas tran wake_min min v($node) from=10u to=25u
  meas tran wake_max max v($node) from=10u to=25u
  meas tran v_off find v($node) at=9.9u
  echo "$node wake_ns = $&wake_ns v_off = $&v_off final = $&final min = $&wake_min max = $&wake_max"
end
.endc
.end
