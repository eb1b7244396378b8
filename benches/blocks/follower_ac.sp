follower open-loop gain in place
* ----------------------------------------------------------------------
* follower_ac.sp -- follower loop gain, phase margin and lag
* ----------------------------------------------------------------------
.include $ROOT/ip/follower_bp.sp
.include $ROOT/ip/follower_lp.sp
.include $ROOT/ip/follower_hp.sp
.include $ROOT/ip/midrail.sp

* ----------------------------------------------------------------------
* The four followers as placed in biquad.sp
* ----------------------------------------------------------------------
* Every follower closes its own loop inside, so the loop gain is taken
* in place as A = v(out) / (v(in) - v(out)). GBW is |A| f taken at
* 5 MHz, on the dominant-pole slope below the nulling zero. Each
* follower has its own supply, and the bias currents come from vbias,
* so that a supply current is the follower's alone. Every follower runs,
* with on at its supply and off at ground.

vbias vddb 0 {vdd}
vsig  src  0 dc 0.9 ac 1

vsupbp vddbp 0 {vdd}
rbp    src inbp 100
ibp    vddb ibbp 10u
xbp    inbp outbp outbp ibbp vddbp 0 vddbp 0 follower_bp
clbp   outbp 0 2p

vsuplp vddlp 0 {vdd}
rlp    src inlp 100
ilp    vddb iblp 5u
xlp    inlp outlp outlp iblp vddlp 0 vddlp 0 follower_lp
cllp   outlp 0 2p

vsuphp vddhp 0 {vdd}
rhp    src inhp 100
ihp    vddb ibhp 2.5u
xhp    inhp outhp outhp ibhp vddhp 0 vddhp 0 follower_hp
clhp   outhp 0 2p

* vcm follower into its 2 pF MIM, with R1 of 14.2 kOhm to the mid-rail
vmid    mid 0 0.9
vsupvcm vddvcm 0 {vdd}
rvcm    src invcm 100
ivcm    vddb ibvcm 5u
xvcm    invcm outvcm outvcm rcvcm ibvcm vddvcm 0 vddvcm 0 midrail
xr1     outvcm mid 0 sky130_fd_pr__res_high_po_0p35 l=13.3

.control
set num_threads=1
save inbp outbp inlp outlp inhp outhp invcm outvcm
+ i(vsupbp) i(vsuplp) i(vsuphp) i(vsupvcm)

* ----------------------------------------------------------------------
* Supply currents
* ----------------------------------------------------------------------
op
let idd_ua_bp  = abs(i(vsupbp)) * 1e6
let idd_ua_lp  = abs(i(vsuplp)) * 1e6
let idd_ua_hp  = abs(i(vsuphp)) * 1e6
let idd_ua_vcm = abs(i(vsupvcm)) * 1e6
let vout_lp = v(outlp)
print idd_ua_bp idd_ua_lp idd_ua_hp idd_ua_vcm vout_lp

* ----------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------
ac dec 40 1k 1g

let abp  = v(outbp) / (v(inbp) - v(outbp))
let alp  = v(outlp) / (v(inlp) - v(outlp))
let ahp  = v(outhp) / (v(inhp) - v(outhp))
let avcm = v(outvcm) / (v(invcm) - v(outvcm))
let magbp  = mag(abp)
let maglp  = mag(alp)
let maghp  = mag(ahp)
let magvcm = mag(avcm)
let phbp  = cph(abp) * 180 / pi
let phlp  = cph(alp) * 180 / pi
let phhp  = cph(ahp) * 180 / pi
let phvcm = cph(avcm) * 180 / pi
let clbp = cph(v(outbp) / v(inbp)) * 180 / pi
let dcbp = db(magbp)
let dclp = db(maglp)
let dchp = db(maghp)

meas ac ugfbp  when magbp=1 fall=1
meas ac ugflp  when maglp=1 fall=1
meas ac ugfhp  when maghp=1 fall=1
meas ac ugfvcm when magvcm=1 fall=1
meas ac phubp  find phbp at=ugfbp
meas ac phulp  find phlp at=ugflp
meas ac phuhp  find phhp at=ugfhp
meas ac phuvcm find phvcm at=ugfvcm
meas ac m5bp   find magbp at=5e6
meas ac m5lp   find maglp at=5e6
meas ac m5hp   find maghp at=5e6
meas ac m5vcm  find magvcm at=5e6
meas ac lagbp  find clbp at=1.6e6
meas ac gainbp find dcbp at=1k
meas ac gainlp find dclp at=1k
meas ac gainhp find dchp at=1k

let pm_deg_bp  = 180 + phubp
let pm_deg_lp  = 180 + phulp
let pm_deg_hp  = 180 + phuhp
let pm_deg_vcm = 180 + phuvcm
let ugf_mhz_bp  = ugfbp / 1e6
let ugf_mhz_lp  = ugflp / 1e6
let ugf_mhz_hp  = ugfhp / 1e6
let ugf_mhz_vcm = ugfvcm / 1e6
let gbw_mhz_bp  = m5bp * 5
let gbw_mhz_lp  = m5lp * 5
let gbw_mhz_hp  = m5hp * 5
let gbw_mhz_vcm = m5vcm * 5
let lag_deg_1p6mhz_bp = abs(lagbp)
let a0_db_bp = gainbp
let a0_db_lp = gainlp
let a0_db_hp = gainhp
print pm_deg_bp pm_deg_lp pm_deg_hp pm_deg_vcm
print ugf_mhz_bp ugf_mhz_lp ugf_mhz_hp ugf_mhz_vcm
print gbw_mhz_bp gbw_mhz_lp gbw_mhz_hp gbw_mhz_vcm
print lag_deg_1p6mhz_bp a0_db_bp a0_db_lp a0_db_hp

* ----------------------------------------------------------------------
* Input range
* ----------------------------------------------------------------------
* The range ends where the loop gain falls to 60 dB. A limit outside the
* sweep reads as the sweep end. The vcm follower is left out, because
* it sits at vcm and R1 to a fixed mid-rail would end its range early.
dc vsig 0.2 1.98 2m
let errbp = abs(1 - deriv(v(outbp)) / deriv(v(inbp)))
let errlp = abs(1 - deriv(v(outlp)) / deriv(v(inlp)))
let errhp = abs(1 - deriv(v(outhp)) / deriv(v(inhp)))
let lobp = 0.2
let hibp = 1.98
let lolp = 0.2
let hilp = 1.98
let lohp = 0.2
let hihp = 1.98
meas dc lobp when errbp=0.001 fall=1
meas dc hibp when errbp=0.001 rise=last
meas dc lolp when errlp=0.001 fall=1
meas dc hilp when errlp=0.001 rise=last
meas dc lohp when errhp=0.001 fall=1
meas dc hihp when errhp=0.001 rise=last
let vin_min_v_bp = lobp
let vin_max_v_bp = hibp
let vin_min_v_lp = lolp
let vin_max_v_lp = hilp
let vin_min_v_hp = lohp
let vin_max_v_hp = hihp
print vin_min_v_bp vin_max_v_bp vin_min_v_lp vin_max_v_lp vin_min_v_hp vin_max_v_hp
.endc
.end
