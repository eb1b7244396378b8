DC offset of the biquad
* ----------------------------------------------------------------------
* offset.sp -- output offsets at mid-rail input, trimmed code
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* source at mid-rail through 50 Ohm, with ac 1 for the search
vsource source 0 dc 0.9 ac 1
rsource source vin 50

.control
* operating point at the corner
op

* lp inverts about vcm, so with vin at vcm every output should sit at 0.9 V
let offset_mv    = 1e3 * (v(lp) - v(vin))
let bp_offset_mv = 1e3 * (v(bp) - v(vcm))
let hp_offset_mv = 1e3 * (v(hp) - v(vcm))
print offset_mv
print bp_offset_mv
print hp_offset_mv
.endc
.end
