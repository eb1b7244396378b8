* ----------------------------------------------------------------------
* code_search.sp -- tester's trim search as single-point .ac runs
* ----------------------------------------------------------------------
* Included by the noise, thd and stability decks ahead of their own
* .control block, which runs at the code that this one leaves in vbit0
* to vbit6 and at the corner's supply and temperature.
.include $ROOT/benches/tester_target.sp

* corner supplies, read back by the search
.csparam corner_vdd_param = {vdd}
.csparam corner_vccd_param = {vccd}

.control
* corner conditions
set corner_vdd = $&corner_vdd_param
set corner_vccd = $&corner_vccd_param
set corner_temp = $temp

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
.endc
