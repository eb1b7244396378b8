supply current of the biquad in power-down
* ----------------------------------------------------------------------
* off_current.sp -- vdd and vccd current with en low
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp

* supplies ramped from 0 V, en held low
.param vdd_run = {vdd}
.param vccd_run = {vccd}
vdd  vdd  0 pwl(0 0 1u {vdd_run})
vccd vccd 0 pwl(0 0 1u {vccd_run})

* source at 0.9 V through 50 Ohm
vsource source 0 dc 0.9
rsource source vin 50

.control
set num_threads=1
alter @venable[pwl] = [ 0 0 1 0 ]
save i(vdd) i(vccd) v(en) v(lp) v(bp) v(hp)

* corner supplies
tran 20n 50u 0 100n uic
meas tran idd  avg i(vdd)  from=40u to=50u
meas tran iccd avg i(vccd) from=40u to=50u
meas tran ven  max v(en)   from=40u to=50u
let vdd_na_corner  = -1e9 * idd
let vccd_na_corner = -1e9 * iccd
let en_mv_corner   = 1e3 * ven
print vdd_na_corner vccd_na_corner en_mv_corner
let off_ua = 1e-3 * (vdd_na_corner + vccd_na_corner)
print off_ua

* vccd down, vdd at 1.98 V
alterparam vdd_run = 1.98
alterparam vccd_run = 0
reset
alter @venable[pwl] = [ 0 0 1 0 ]
tran 20n 50u 0 100n uic
meas tran idd  avg i(vdd)  from=40u to=50u
meas tran iccd avg i(vccd) from=40u to=50u
meas tran ven  max v(en)   from=40u to=50u
let vdd_na_vccd_0  = -1e9 * idd
let vccd_na_vccd_0 = -1e9 * iccd
let en_mv_vccd_0   = 1e3 * ven
print vdd_na_vccd_0 vccd_na_vccd_0 en_mv_vccd_0
let total = 1e-3 * (vdd_na_vccd_0 + vccd_na_vccd_0)
set split_ua = "$&total"

* vccd at 1.62 V, vdd at 1.98 V
alterparam vccd_run = 1.62
reset
alter @venable[pwl] = [ 0 0 1 0 ]
tran 20n 50u 0 100n uic
meas tran idd  avg i(vdd)  from=40u to=50u
meas tran iccd avg i(vccd) from=40u to=50u
meas tran ven  max v(en)   from=40u to=50u
let vdd_na_vccd_1v62  = -1e9 * idd
let vccd_na_vccd_1v62 = -1e9 * iccd
let en_mv_vccd_1v62   = 1e3 * ven
print vdd_na_vccd_1v62 vccd_na_vccd_1v62 en_mv_vccd_1v62

* worst of the two split supplies
let total = 1e-3 * (vdd_na_vccd_1v62 + vccd_na_vccd_1v62)
let off_split_ua = max(total, $split_ua)
print off_split_ua
.endc
.end
