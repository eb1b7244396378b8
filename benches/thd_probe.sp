lowpass distortion of the biquad
* ----------------------------------------------------------------------
* thd.sp -- 150 mV peak at 500 kHz about 0.9 V into vin, lp into 2 pF
* ----------------------------------------------------------------------
.include $ROOT/ip/biquad.sp
.include $ROOT/benches/dut.sp
.include $ROOT/benches/tester_target.sp

* supplies
vdd  vdd  0 dc {vdd}
vccd vccd 0 dc {vccd}

* corner temperature, read back by the search
btemper temper 0 v = temper

* source through 50 Ohm, with ac 1 for the search
vsource source 0 dc 0.9 ac 1 sin(0.9 0.15 500k)
rsource source vin 50

.control
* corner conditions
op
let corner_vdd = v(vdd)
let corner_vccd = v(vccd)
let corner_temp = v(temper)
set corner_vdd = $&corner_vdd
set corner_vccd = $&corner_vccd
set corner_temp = $&corner_temp

* trim search at 27 C and 1.8 V, decided as the tester does
* The target is read into a variable first, because a comparison with a
* missing vector is only a warning and would pass as false.
set target = $&phase_target
alter vdd dc=1.8
alter vccd dc=1.8
option temp=27
foreach bit 0 1 2 3 4 5 6
  alter vbit$bit dc=0
end
set code = 0
foreach bit 6 5 4 3 2 1 0
  alter vbit$bit dc=1
  ac lin 1 1.6e6 1.6e6
  let phase = ph(v(bp) / v(vin))
  if phase > $target
    let code = $code + 2^$bit
    set code = $&code
  else
    alter vbit$bit dc=0
  end
end
echo "trimmed code: $code, held at $corner_vdd V and $corner_temp C"
alter vdd dc=$corner_vdd
alter vccd dc=$corner_vccd
option temp=$corner_temp

* distortion at the corner
save v(lp) v(xdut.z) v(xdut.o) v(xdut.x) v(vin) v(bp)
tran 2n 20u 0 4n
linearize v(lp) v(xdut.z) v(xdut.o) v(xdut.x) v(vin) v(bp)
wrdata thd_probe.data v(lp) v(xdut.z) v(xdut.o) v(xdut.x) v(vin) v(bp)
.endc
.end
