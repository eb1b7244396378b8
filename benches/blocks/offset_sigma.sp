offset_sigma -- kit mismatch of single devices, many copies in one sample
* ----------------------------------------------------------------------
* offset_sigma.sp -- spread of copies of the probed device sizes
* ----------------------------------------------------------------------
* The copies and their lists are written by offset_shares.py, which runs
* this deck with a seed.
.include $ROOT/build/offset_shares/copies.spice

* supplies and fixed bias
vdd  vdd  0 dc 1.8
vnd  nd   0 dc 0.9
vng  ng   0 dc 0.6
vnl  nl   0 dc 0.5
vpg  pg   0 dc 1.0
vrt  rt   0 dc 1.0

.control
op
foreach device $copy_mos_0 $copy_mos_1 $copy_mos_2 $copy_mos_3 $copy_mos_4 $copy_mos_5 $copy_mos_6
  let shift = @{$device}[delvto]
  let current = @{$device}[id]
  let gm = @{$device}[gm]
  echo "copy $device $&shift $&current $&gm"
end
foreach device $copy_resistors_0 $copy_resistors_1 $copy_resistors_2
  let current = @{$device}.rbody[i]
  let body_w = @{$device}.rbody[w]
  let body_l = @{$device}.rbody[l]
  let body_r = @{$device}.rbody[resistance]
  let head_w = @{$device}.rhead[w]
  let head_r = @{$device}.rhead[resistance]
  echo "copy $device $&current $&body_w $&body_l $&body_r $&head_w $&head_r"
end
.endc
.end
