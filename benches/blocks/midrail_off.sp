follower and mid-rail currents in power-down
* ----------------------------------------------------------------------
* midrail_off.sp -- supply and output currents with off high
* ----------------------------------------------------------------------
.include $ROOT/ip/follower_bp.sp
.include $ROOT/ip/follower_lp.sp
.include $ROOT/ip/follower_hp.sp
.include $ROOT/ip/midrail.sp

* gmin is cut to 1 fS, because the default 1 pS across every junction
* carries as much current as the leakage read here. At -40 C the off
* nodes then carry only fA and the operating point fails, so every node
* gets 100 TOhm to ground. Its 20 fA at 1.98 V sets the cold readings
* (about 1 pA a leaf), which are therefore upper bounds.
.option gmin=1e-15 rshunt=1e14

* ----------------------------------------------------------------------
* Leaves in power-down
* ----------------------------------------------------------------------
* Each leaf has its own supply, so that its current is read alone. The
* bias has stopped, so every ib pin is left to its clamp. Inputs sit at
* the mid-rail and every output is forced.

vmid mid 0 0.9
von  on  0 0
voff off 0 {vdd}

vsupbp vddbp 0 {vdd}
vobp   outbp 0 0.5
xbp    mid outbp outbp ibbp on off vddbp 0 follower_bp

vsuplp vddlp 0 {vdd}
volp   outlp 0 0.5
xlp    mid outlp outlp iblp on off vddlp 0 follower_lp

vsuphp vddhp 0 {vdd}
vohp   outhp 0 0.5
xhp    mid outhp outhp ibhp on off vddhp 0 follower_hp

vsupvcm vddvcm 0 {vdd}
vovcm   outvcm 0 0.5
xvcm    mid outvcm outvcm rcvcm ibvcm on off vddvcm 0 midrail

.control
set num_threads=1
foreach leaf bp lp hp vcm
  foreach device xmpb xmoff_vpb xmpd xmp1 xmp2 xmp6a xmp6b xmp6c xmp6d
    foreach part id ibd igidl
      save @m.x{$leaf}.{$device}.msky130_fd_pr__pfet_01v8[$part]
    end
  end
end
save all

* ----------------------------------------------------------------------
* Branches from vdd, outputs at 0.5 and 1.3 V
* ----------------------------------------------------------------------
* A pfet's share is read at its drain as channel, junction and GIDL
* current, all of which flow from vdd while the drain sits below it.
* The vpb leg is mpb with its clamp, then the cascode replica mpd, the
* fold pfets mp1 and mp2 and the output pull-up mp6. The rest is n-well
* junction current of the other pfets.
foreach level 0.5 1.3
  alter vobp  dc = $level
  alter volp  dc = $level
  alter vohp  dc = $level
  alter vovcm dc = $level
  op
  echo
  echo "outputs at $level V, currents in pA"
  foreach leaf bp lp hp vcm
    let vpb_leg = 0
    let replica = 0
    let fold = 0
    let pull_up = 0
    foreach part id ibd igidl
      let vpb_leg = vpb_leg + abs(@m.x{$leaf}.xmpb.msky130_fd_pr__pfet_01v8[$part])
      let vpb_leg = vpb_leg + abs(@m.x{$leaf}.xmoff_vpb.msky130_fd_pr__pfet_01v8[$part])
      let replica = replica + abs(@m.x{$leaf}.xmpd.msky130_fd_pr__pfet_01v8[$part])
      foreach device xmp1 xmp2
        let fold = fold + abs(@m.x{$leaf}.{$device}.msky130_fd_pr__pfet_01v8[$part])
      end
      foreach device xmp6a xmp6b xmp6c xmp6d
        let pull_up = pull_up + abs(@m.x{$leaf}.{$device}.msky130_fd_pr__pfet_01v8[$part])
      end
    end
    let vdd_pa     = -i(vsup{$leaf}) * 1e12
    let vpb_leg_pa = vpb_leg * 1e12
    let replica_pa = replica * 1e12
    let fold_pa    = fold * 1e12
    let pull_up_pa = pull_up * 1e12
    let rest_pa    = vdd_pa - vpb_leg_pa - replica_pa - fold_pa - pull_up_pa
    let out_pa     = -i(vo{$leaf}) * 1e12
    echo "$leaf vdd_pa = $&vdd_pa vpb_leg_pa = $&vpb_leg_pa replica_pa = $&replica_pa fold_pa = $&fold_pa pull_up_pa = $&pull_up_pa rest_pa = $&rest_pa into_out_pa = $&out_pa"
    if vdd_pa < 0 | rest_pa < 0
      echo "error: negative supply current, the operating point did not converge"
      quit 1
    end
  end
  let all_vdd_na = -(i(vsupbp) + i(vsuplp) + i(vsuphp) + i(vsupvcm)) * 1e9
  let mid_pa = -i(vmid) * 1e12
  echo "all leaves, all_vdd_na = $&all_vdd_na mid_pa = $&mid_pa"
end
.endc
.end
