supply rejection of the biquad
* ----------------------------------------------------------------------
* psrr.sp -- supply rejection from vdd to the outputs
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/code_search.sp

* supplies
vdd  vdd  0 dc {vdd} ac 0
vccd vccd 0 dc {vccd}

* source at mid-rail through 50 Ohm, with ac 1 for the search
vsource source 0 dc 0.9 ac 1
rsource source vin 50

.control
* supply ripple at the corner, vin and vcm held
alter vsource acmag=0
alter vdd acmag=1
save v(vdd) v(lp) v(bp) v(hp)

* rejection as positive dB, printed before the next run opens a new plot
ac lin 1 100k 100k
let psrr_lp_100k_db = -db(v(lp) / v(vdd))
let psrr_bp_100k_db = -db(v(bp) / v(vdd))
let psrr_hp_100k_db = -db(v(hp) / v(vdd))
print psrr_lp_100k_db
print psrr_bp_100k_db
print psrr_hp_100k_db

ac lin 1 1.6Meg 1.6Meg
let psrr_lp_1m6_db = -db(v(lp) / v(vdd))
print psrr_lp_1m6_db
.endc
.end
