# ----------------------------------------------------------------------
# ddccta.tcl -- Magic layout of the DDCCTA core
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ddccta.tcl

set root    [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root ip ddccta.sp]
set outdir  [file join $root build layout]
set celldir [file join $outdir cells]
file mkdir $celldir
addpath $celldir

proc fail {message} {
    puts stderr "ddccta.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Rows from bottom to top. A braced pair is interleaved ABBA between
# dummies, every other name is placed alone. Each row holds one device
# model, except that resistors of different widths may share a row.
# R1 stands beside the OTA degeneration pair, so that gm R1 holds Q.
set rows {
    {{xro1 xro2} xr1 xrhp}
    {{xra xrb} {xrfo1 xrfo2}}
    {{xrsn xrsnz} xrsd {xrnm1 xrnm2} {xrmo1 xrmo2} xrpo xrbo xrz xrb1 xrb2 xrb3 xrb6}
    {xnb0 xnb1 xnb2 xnb6 xno0 xno1 xno2 xnto {xnta1 xnta2} {xntb1 xntb2}}
    {{xnco1 xnco2} {xnmo1 xnmo2} xnb3 xnb4 {xnm1 xnm2} {xnc1 xnc2} xnr xnrm xnd {xmn xmnz} {xnxc xnzc}}
    {{xpco1 xpco2} {xpc1 xpc2} xpia xmpr {xmp xmpz} {xpxc xpzc}}
    {xpb1 xpb2 xpb3 xpb4 xpb6 xpo1 xpbo {xpfo1 xpfo2} {xpf1 xpf2}}
    {{xmo1 xmo2} {xma1 xma2} {xmb1 xmb2}}
    {xcro xcc xclead1 xclead2 xcsn xcsd xcsnz}
}

# nets given the lowest tracks and the innermost trunks
set short_nets {z o}

# ----------------------------------------------------------------------
# Sizes and rules (um)
# ----------------------------------------------------------------------
set grid        0.005
set wmax        10.0
set lmax        28.0
set gap_device  0.6
set gap_group   1.5
set gap_res     1.4
set gap_mim     4.0
set stub_w      0.16
set track_w     0.34
set track_pitch 0.8
set trunk_w     0.3
set trunk_pitch 0.8
set power_w     1.0
set tap_gap     0.7
set channel_gap 1.0

proc u {um} {
    return [expr {int(round($um / $::grid))}]
}

proc snapum {um} {
    return [expr {round($um / $::grid) * $::grid}]
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
proc read_netlist {path} {
    if {[catch {open $path} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set devices [dict create]
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        set cut [string first {$} $line]
        if {$cut >= 0} {set line [string range $line 0 [expr {$cut - 1}]]}
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set head [lindex $words 0]
        if {$head eq ".subckt" && [lindex $words 1] eq "ddccta"} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] eq "x"} {
            set index [lsearch -glob $words sky130_fd_pr__*]
            if {$index < 0} {fail "$head has no kit model"}
            set params [dict create]
            foreach word [lrange $words [expr {$index + 1}] end] {
                if {![regexp {^([a-z]+)=([-0-9.e+]+)$} $word -> key value]} {
                    fail "$head: cannot read '$word'"
                }
                dict set params $key $value
            }
            if {[dict exists $params m] || [dict exists $params mult]} {
                fail "$head: multipliers are not drawn, repeat the instance"
            }
            if {[dict exists $devices $head]} {fail "$head is given twice"}
            dict set devices $head [dict create model [lindex $words $index] \
                nets [lrange $words 1 [expr {$index - 1}]] params $params]
        } elseif {$inside} {
            fail "unexpected line in ddccta: $line"
        }
    }
    if {[llength $ports] == 0} {fail "no .subckt ddccta in $path"}
    return [list $ports $devices]
}

proc device_kind {model} {
    switch -- $model {
        sky130_fd_pr__nfet_01v8 -
        sky130_fd_pr__nfet_01v8_lvt {return nfet}
        sky130_fd_pr__pfet_01v8 {return pfet}
        sky130_fd_pr__res_high_po_0p35 -
        sky130_fd_pr__res_high_po_0p69 -
        sky130_fd_pr__res_high_po_1p41 {return res}
        sky130_fd_pr__cap_mim_m3_1 {return mim}
    }
    fail "no drawing for model $model"
}

lassign [read_netlist $netlist] ports devices

# every instance placed exactly once, and nothing placed that is not there
set placed {}
foreach row $rows {
    foreach group $row {
        foreach name $group {
            if {[lsearch -exact $placed $name] >= 0} {fail "$name is placed twice"}
            if {![dict exists $devices $name]} {fail "$name is placed but not in ip/ddccta.sp"}
            lappend placed $name
        }
    }
}
foreach name [dict keys $devices] {
    if {[lsearch -exact $placed $name] < 0} {fail "$name of ip/ddccta.sp is not placed"}
}

# ----------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------
# A segment is one drawn device: its model, drawn size and the net on
# each terminal (d g s, a b, or top bottom).
proc mos_segments {name count} {
    set device [dict get $::devices $name]
    lassign [dict get $device nets] d g s b
    set model [dict get $device model]
    set rail [expr {[device_kind $model] eq "nfet" ? "vss" : "vdd"}]
    if {$b ne $rail} {fail "$name: body on $b, the layout ties it to $rail"}
    set w [expr {[dict get $device params w] / double($count)}]
    set l [dict get $device params l]
    if {abs([snapum $w] - $w) > 1e-6} {fail "$name: finger width $w is off the grid"}
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [dict create model $model w [snapum $w] l $l nets [list $d $g $s] owner $name]
    }
    return $list
}

proc dummy_segment {name rail} {
    set device [dict get $::devices $name]
    set w [expr {[dict get $device params w] / double([dict get $::count $name])}]
    return [dict create model [dict get $device model] w [snapum $w] \
        l [dict get $device params l] nets [list $rail $rail $rail] owner dummy]
}

proc res_segments {name count} {
    set device [dict get $::devices $name]
    lassign [dict get $device nets] a b body
    if {$body ne "vss"} {fail "$name: body on $body, the layout puts it on the substrate (vss)"}
    set total [dict get $device params l]
    set piece [snapum [expr {$total / $count}]]
    set list {}
    set from $a
    for {set i 0} {$i < $count} {incr i} {
        if {$i == $count - 1} {
            set length [snapum [expr {$total - $piece * ($count - 1)}]]
            set to $b
        } else {
            set length $piece
            set to ${name}_[expr {$i + 1}]
        }
        lappend list [dict create model [dict get $device model] l $length nets [list $from $to] owner $name]
        set from $to
    }
    return $list
}

proc mim_segments {name} {
    set device [dict get $::devices $name]
    return [list [dict create model [dict get $device model] \
        w [dict get $device params w] l [dict get $device params l] \
        nets [dict get $device nets] owner $name]]
}

proc split_count {name} {
    set device [dict get $::devices $name]
    set params [dict get $device params]
    switch -- [device_kind [dict get $device model]] {
        nfet - pfet {return [expr {max(1, int(ceil([dict get $params w] / $::wmax - 1e-9)))}]}
        res {return [expr {max(1, int(ceil([dict get $params l] / $::lmax - 1e-9)))}]}
        mim {return 1}
    }
}

# a MOS finger must land on the 5 nm grid
proc on_grid {name n} {
    set device [dict get $::devices $name]
    if {[device_kind [dict get $device model]] ni {nfet pfet}} {return 1}
    set w [expr {[dict get $device params w] / double($n)}]
    return [expr {abs([snapum $w] - $w) < 1e-6}]
}

# segment counts, even and equal within a pair
# A MOS line gives its drawn count as nf, so that the schematic's models
# bin by finger width as the extracted fingers do. An nf above the count
# that the width needs draws more fingers.
set count [dict create]
foreach row $rows {
    foreach group $row {
        set n 1
        foreach name $group {
            set n [expr {max($n, [split_count $name])}]
            set params [dict get $devices $name params]
            if {[dict exists $params nf]} {set n [expr {max($n, int([dict get $params nf]))}]}
        }
        set step [expr {[llength $group] == 2 ? 2 : 1}]
        set kind [device_kind [dict get $devices [lindex $group 0] model]]
        if {$kind eq "res" && $n == 1} {
            set step 1
        } elseif {$step == 2} {
            set n [expr {$n + $n % 2}]
        }
        set tries 0
        while {1} {
            set fits 1
            foreach name $group {if {![on_grid $name $n]} {set fits 0}}
            if {$fits} break
            incr n $step
            if {[incr tries] > 20} {fail "$group: no split puts the fingers on the grid"}
        }
        foreach name $group {
            dict set count $name $n
            set params [dict get $devices $name params]
            if {$kind ni {nfet pfet}} continue
            set given [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
            if {$given != $n} {fail "$name is drawn as $n fingers, its line gives nf=$given"}
        }
    }
}

proc group_segments {group kind} {
    set segs {}
    foreach name $group {
        set n [dict get $::count $name]
        switch -- $kind {
            nfet - pfet {dict set segs $name [mos_segments $name $n]}
            res {dict set segs $name [res_segments $name $n]}
            mim {dict set segs $name [mim_segments $name]}
        }
    }
    if {[llength $group] == 1} {return [dict get $segs $group]}

    # ABBA, then BAAB, and so on, so both centroids meet in the middle
    lassign $group first second
    set a [dict get $segs $first]
    set b [dict get $segs $second]
    set order {}
    set ia 0
    set ib 0
    if {[llength $a] == 1} {set order [concat $a $b]}
    for {set k 0} {$k < [llength $a] / 2} {incr k} {
        lappend order [lindex $a $ia] [lindex $b $ib] [lindex $b [expr {$ib + 1}]] [lindex $a [expr {$ia + 1}]]
        incr ia 2
        incr ib 2
    }
    if {$kind eq "nfet" || $kind eq "pfet"} {
        set rail [expr {$kind eq "nfet" ? "vss" : "vdd"}]
        set order [linsert $order 0 [dummy_segment $first $rail]]
        lappend order [dummy_segment $first $rail]
    }
    return $order
}

# ----------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------
# Each kit cell is saved once and read back, so that its terminals and
# bounding box come from what the generator drew.
proc read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $rects
}

proc bounds {rectlist} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rectlist {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc center {r} {
    return [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]]
}

set cells [dict create]
proc device_cell {seg} {
    set model [dict get $seg model]
    set kind [device_kind $model]
    switch -- $kind {
        nfet - pfet {set params [list w [dict get $seg w] l [dict get $seg l] nf 1 m 1 guard 0]}
        res {set params [list l [dict get $seg l] nx 1 m 1 guard 0]}
        mim {set params [list w [dict get $seg w] l [dict get $seg l] nx 1 ny 1]}
    }
    set key "$model $params"
    if {[dict exists $::cells $key]} {return [dict get $::cells $key]}

    set name [magic::gencell_makecell sky130::$model {*}$params]
    load $name -silent
    save [file join $::celldir $name]
    load ddccta_draw -silent
    set rects [read_mag [file join $::celldir $name.mag]]

    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint" && $layer ne "properties"} {lappend all {*}$list}
    }
    set info [dict create name $name bbox [bounds $all]]
    switch -- $kind {
        nfet - pfet {
            set diff [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
            set contacts [lsort -real -index 0 [dict get $rects $diff]]
            if {[llength $contacts] != 2} {fail "$name: expected two diffusion contacts"}
            set gate {}
            foreach r [dict get $rects polycont] {
                if {[lindex [center $r] 1] > 0} {set gate $r}
            }
            dict set info terminals [list [center [lindex $contacts 0]] [center $gate] [center [lindex $contacts 1]]]
        }
        res {
            set ends [lsort -real -index 1 [dict get $rects xpolycontact]]
            dict set info terminals [list [center [lindex $ends 1]] [center [lindex $ends 0]]]
        }
        mim {
            dict set info top [bounds [dict get $rects mimcapcontact]]
            dict set info bottom [bounds [dict get $rects via3]]
        }
    }
    dict set ::cells $key $info
    return $info
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
# Each row is laid out twice: once to learn its height and the nets it
# sends up, once to draw it when the channels below are known.
set drawing 0

proc paint_um {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1_at {x y} {
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_um m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_um m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_um m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    paint_um m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3_at {x y} {
    paint_um via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_um m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc tap_strip {rail y x1 x2} {
    if {$rail eq "vdd"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    paint_um $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    paint_um $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_um li [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    paint_um mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_um m1 [expr {$x1 + 0.14}] [expr {$y - 0.17}] [expr {$x2 - 0.14}] [expr {$y + 0.17}]
}

# one row with its lower left corner at x0, base; returns its height, right edge and stubs
proc draw_row {row base x0} {
    set kind [device_kind [dict get $::devices [lindex [lindex $row 0] 0] model]]
    set model0 [dict get $::devices [lindex [lindex $row 0] 0] model]

    set items {}
    foreach group $row {
        foreach name $group {
            set model [dict get $::devices $name model]
            if {$model ne $model0 && !($kind eq "res" && [device_kind $model] eq "res")} {
                fail "$name: one row mixes $model0 and [dict get $::devices $name model]"
            }
        }
        set segs [group_segments $group $kind]
        for {set i 0} {$i < [llength $segs]} {incr i} {
            lappend items [list [lindex $segs $i] [expr {$i == [llength $segs] - 1}]]
        }
    }
    set above 0.0
    set below 0.0
    foreach item $items {
        lassign [dict get [device_cell [lindex $item 0]] bbox] bx1 by1 bx2 by2
        set above [expr {max($above, $by2)}]
        set below [expr {max($below, -$by1)}]
    }

    # tap strip under the row, then the devices centred on one line
    set has_tap [expr {$kind ne "mim"}]
    set tap_y [snapum [expr {$base + 0.3}]]
    if {$has_tap} {
        set yc [snapum [expr {$tap_y + 0.3 + $::tap_gap + $below}]]
    } else {
        set yc [snapum [expr {$base + 2.0 + $below}]]
    }
    set top [expr {$yc + $above}]
    set stubs {}
    set x $x0
    set step 0.0
    foreach item $items {
        lassign $item seg last
        set info [device_cell $seg]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ox [snapum [expr {$x - $bx1}]]
        if {$::drawing} {
            box values [u $ox] [u $yc] [u $ox] [u $yc]
            getcell [dict get $info name] child 0 0
        }
        set nets [dict get $seg nets]
        switch -- $kind {
            nfet - pfet {
                set points {}
                foreach terminal [dict get $info terminals] {
                    lassign $terminal tx ty
                    lappend points [list [snapum [expr {$ox + $tx}]] [snapum [expr {$yc + $ty}]]]
                }
                # the gate via sits a little above the pad, clear of the diffusion metal
                set gx [lindex $points 1 0]
                set gy [snapum [expr {[lindex $points 1 1] + 0.02}]]
                lset points 1 1 $gy
                lassign $nets d g s

                # A source or drain on the gate's net is bridged to the gate
                # on metal2, because two via2 cuts 0.4 um apart break via2.2.
                set ends [list {} {} {}]
                if {$d eq $g} {lset ends 0 $gy}
                if {$s eq $g} {lset ends 2 $gy}
                if {$d eq $g || $s eq $g} {
                    set wx1 [expr {$d eq $g ? [lindex $points 0 0] : $gx}]
                    set wx2 [expr {$s eq $g ? [lindex $points 2 0] : $gx}]
                    paint_um m2 [expr {$wx1 - $::stub_w / 2}] [expr {$gy - 0.18}] [expr {$wx2 + $::stub_w / 2}] [expr {$gy + 0.18}]
                }
                foreach net $nets point $points end $ends {
                    lappend stubs [list $net {*}$point 1 $end]
                }
                set step [expr {$last ? $::gap_group : $::gap_device}]
            }
            res {
                lassign [lindex [dict get $info terminals] 0] tx ty
                lappend stubs [list [lindex $nets 0] [snapum [expr {$ox + $tx}]] [snapum [expr {$yc + $ty}]] 1 {}]
                # the lower end turns right on metal1 into the gap
                lassign [lindex [dict get $info terminals] 1] tx ty
                set jx [snapum [expr {$ox + $bx2 + 0.45}]]
                set jy [snapum [expr {$yc + $ty}]]
                paint_um m1 [expr {$ox + $tx - 0.125}] [expr {$jy - 0.13}] [expr {$jx + 0.18}] [expr {$jy + 0.13}]
                lappend stubs [list [lindex $nets 1] $jx $jy 1 {}]
                set step [expr {$last ? $::gap_group : $::gap_res}]
            }
            mim {
                # both plates rise on metal4 to a via stack above the cap
                set rise [snapum [expr {$yc + $by2 + 2.0}]]
                lassign [center [dict get $info top]] tx ty
                set tx [snapum [expr {$ox + $tx}]]
                paint_um m4 [expr {$tx - 0.5}] [expr {$yc + $ty}] [expr {$tx + 0.5}] [expr {$rise + 0.3}]
                via3_at $tx $rise
                lappend stubs [list [lindex $nets 0] $tx $rise 0 {}]
                lassign [dict get $info bottom] vx1 vy1 vx2 vy2
                set bx [snapum [expr {$ox + ($vx1 + $vx2) / 2.0}]]
                paint_um m4 [expr {$ox + $vx1 - 0.02}] [expr {$yc + $vy1}] [expr {$ox + $vx2 + 0.02}] [expr {$rise + 0.3}]
                via3_at $bx $rise
                lappend stubs [list [lindex $nets 1] $bx $rise 0 {}]
                set top [expr {max($top, $rise + 0.3)}]
                set step $::gap_mim
            }
        }
        set x [expr {$x + ($bx2 - $bx1) + $step}]
    }
    set right [expr {$x - $step}]

    if {$has_tap} {
        set rail [expr {$kind eq "pfet" ? "vdd" : "vss"}]
        tap_strip $rail $tap_y [expr {$x0 - 0.5}] $right
        lappend ::taps [list $rail $tap_y $x0]
        if {$kind eq "pfet"} {
            paint_um nwell [expr {$x0 - 1.0}] [expr {$tap_y - 0.6}] [expr {$right + 0.5}] [expr {$top + 0.5}]
        }
    }
    return [list [expr {$top - $base}] $right $stubs]
}

load ddccta_draw -silent
snap internal
box values 0 0 0 0

# first pass: heights and the nets each row sends up
set taps {}
set layout {}
foreach row $rows {
    lappend layout [draw_row $row 0.0 0.0]
}

proc net_order {nets} {
    set first {}
    foreach net $::short_nets {
        if {[lsearch -exact $nets $net] >= 0} {lappend first $net}
    }
    set rest {}
    foreach net [lsort $nets] {
        if {[lsearch -exact $first $net] < 0} {lappend rest $net}
    }
    return [concat $first $rest]
}

# ----------------------------------------------------------------------
# Channels and trunks
# ----------------------------------------------------------------------
# Each row routes up into the channel above it: a metal2 stub from every
# terminal to one metal3 track a net, with metal2 trunks at the sides for
# nets that several channels share. Supplies join on the left.

# rows are aligned on the right, where the X stage sits
set xmax 0.0
foreach entry $layout {set xmax [expr {max($xmax, [lindex $entry 1])}]}
set offsets {}
foreach entry $layout {lappend offsets [snapum [expr {$xmax - [lindex $entry 1]}]]}

proc row_kind {r} {
    return [device_kind [dict get $::devices [lindex [lindex $::rows $r] 0 0] model]]
}

proc routed_nets {stubs} {
    set nets {}
    foreach stub $stubs {
        lassign $stub net sx sy needs_via1 end
        if {$end eq "" && [lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

# A net of two neighbouring rows drops from the upper row straight into the
# channel below on its own track at the top of that channel, so it needs no
# trunk. Where such a stub would cross an upward stub of a higher track, the
# net goes back to the trunk.
set direct [dict create]
set up_stubs [list [lindex $layout 0 2]]
for {set r 0} {$r < [llength $rows] - 1} {incr r} {
    set below [lindex $up_stubs $r]
    set above [lindex $layout [expr {$r + 1}] 2]
    set shift_below [lindex $offsets $r]
    set shift_above [lindex $offsets [expr {$r + 1}]]
    set common {}
    if {[row_kind [expr {$r + 1}]] ne "mim"} {
        set upper [routed_nets $above]
        foreach net [net_order [routed_nets $below]] {
            if {$net ni {vss vdd} && [lsearch -exact $upper $net] >= 0} {lappend common $net}
        }
    }
    while {1} {
        set clash ""
        foreach up $below {
            lassign $up net_a xa ya via_a end_a
            set ia [lsearch -exact $common $net_a]
            if {$ia < 0 || $end_a ne ""} continue
            foreach down $above {
                lassign $down net_b xb yb via_b end_b
                set ib [lsearch -exact $common $net_b]
                if {$ib < 0 || $net_b eq $net_a || $ib > $ia} continue
                if {abs(($xa + $shift_below) - ($xb + $shift_above)) < 0.6} {set clash $net_b}
            }
        }
        if {$clash eq ""} break
        set common [lsearch -all -inline -not -exact $common $clash]
    }
    dict set direct $r $common
    set rest {}
    foreach stub $above {
        if {[lsearch -exact $common [lindex $stub 0]] < 0} {lappend rest $stub}
    }
    lappend up_stubs $rest
}

# channel of a stub of row r
proc stub_channel {net r} {
    if {$r > 0 && [lsearch -exact [dict get $::direct [expr {$r - 1}]] $net] >= 0} {
        return [expr {$r - 1}]
    }
    return $r
}

# rows and channels stacked from the bottom
set bases {}
set track_y [dict create]
set net_channels [dict create]
set base 0.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    set height [lindex $layout $r 0]
    lappend bases $base
    set drops [expr {[dict exists $direct $r] ? [dict get $direct $r] : {}}]
    set nets {}
    foreach net [net_order [routed_nets [lindex $up_stubs $r]]] {
        if {[lsearch -exact $drops $net] < 0} {lappend nets $net}
    }
    set nets [concat $nets $drops]
    set first [expr {$base + $height + $channel_gap}]
    if {$r == [llength $rows] - 1} {set first [expr {$first + 1.0}]}
    set i 0
    foreach net $nets {
        dict set track_y $r $net [snapum [expr {$first + $i * $track_pitch}]]
        dict lappend net_channels $net $r
        incr i
    }
    set base [expr {$first + ($i - 1) * $track_pitch + $channel_gap}]
}
set ytop $base

# second pass: draw
set drawing 1
set taps {}
set all_stubs {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [draw_row [lindex $rows $r] [lindex $bases $r] [lindex $offsets $r]] height right stubs
    foreach stub $stubs {lappend all_stubs [concat $stub [stub_channel [lindex $stub 0] $r]]}
}

# trunks: supplies on the left, shared signals on the side nearer their terminals
set x_vss -3.0
set x_vdd -5.0
set sum_x [dict create]
foreach stub $all_stubs {
    lassign $stub net sx
    dict lappend sum_x $net $sx
}
set trunk_x [dict create]
set left 0
set right 0
foreach net [net_order [dict keys $net_channels]] {
    if {$net eq "vss" || $net eq "vdd"} continue
    if {[llength [dict get $net_channels $net]] < 2} continue
    set xs [dict get $sum_x $net]
    set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    if {$mean < $xmax / 2.0} {
        dict set trunk_x $net [snapum [expr {$x_vdd - 2.0 - $left * $trunk_pitch}]]
        incr left
    } else {
        dict set trunk_x $net [snapum [expr {$xmax + 2.0 + $right * $trunk_pitch}]]
        incr right
    }
}

# stubs up to their tracks
set track_span [dict create]
set track_vias [dict create]
foreach stub $all_stubs {
    lassign $stub net sx sy needs_via1 end r
    if {$needs_via1} {via1_at $sx $sy} else {via2_at $sx $sy}
    if {$end ne ""} {
        paint_um m2 [expr {$sx - $stub_w / 2}] $sy [expr {$sx + $stub_w / 2}] $end
        continue
    }
    set ty [dict get $track_y $r $net]
    paint_um m2 [expr {$sx - $stub_w / 2}] [expr {min($sy, $ty)}] [expr {$sx + $stub_w / 2}] [expr {max($sy, $ty)}]
    via2_at $sx $ty
    set key [list $r $net]
    dict lappend track_vias $key $sx
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] lo hi
        dict set track_span $key [list [expr {min($lo, $sx)}] [expr {max($hi, $sx)}]]
    } else {
        dict set track_span $key [list $sx $sx]
    }
}

# Two via pads of one net on one track closer than the metal2 spacing are
# bridged, since a stub rising from below can land beside one dropping from
# above.
dict for {key xs} $track_vias {
    set ty [dict get $track_y {*}$key]
    set xs [lsort -real $xs]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa > 0.0 && $xb - $xa < 0.42} {
            paint_um m2 [expr {$xa - 0.14}] [expr {$ty - 0.19}] [expr {$xb + 0.14}] [expr {$ty + 0.19}]
        }
    }
}

# tracks, with their ends on a trunk
set trunk_span [dict create]
set label_at [dict create]
set track_mid [dict create]
dict for {key span} $track_span {
    lassign $key r net
    lassign $span lo hi
    set ty [dict get $track_y $r $net]
    if {$net eq "vss"} {
        set lo $x_vss
    } elseif {$net eq "vdd"} {
        set lo $x_vdd
    } elseif {[dict exists $trunk_x $net]} {
        set lo [expr {min($lo, [dict get $trunk_x $net])}]
        set hi [expr {max($hi, [dict get $trunk_x $net])}]
    }
    if {$hi - $lo < 1.0} {set hi [expr {$lo + 1.0}]}
    paint_um m3 [expr {$lo - 0.2}] [expr {$ty - $track_w / 2}] [expr {$hi + 0.2}] [expr {$ty + $track_w / 2}]
    if {$net eq "vss"} {via2_at $x_vss $ty}
    if {$net eq "vdd"} {via2_at $x_vdd $ty}
    if {[dict exists $trunk_x $net]} {
        via2_at [dict get $trunk_x $net] $ty
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] ylo yhi
            dict set trunk_span $net [list [expr {min($ylo, $ty)}] [expr {max($yhi, $ty)}]]
        } else {
            dict set trunk_span $net [list $ty $ty]
        }
    }
    if {![dict exists $label_at $net]} {
        dict set label_at $net [list [expr {($lo + $hi) / 2.0}] $ty]
    }
    dict lappend track_mid $net [list [expr {($lo + $hi) / 2.0}] $ty]
}

# x is labelled on its track nearest xs, because the two are tied just
# outside the cell and that tie loads the X loop.
lassign [dict get $label_at xs] sx sy
set nearest ""
foreach at [dict get $track_mid x] {
    lassign $at lx ly
    set distance [expr {hypot($lx - $sx, $ly - $sy)}]
    if {$nearest eq "" || $distance < $nearest} {
        set nearest $distance
        dict set label_at x $at
    }
}
dict for {net span} $trunk_span {
    lassign $span ylo yhi
    set tx [dict get $trunk_x $net]
    paint_um m2 [expr {$tx - $trunk_w / 2}] [expr {$ylo - 0.2}] [expr {$tx + $trunk_w / 2}] [expr {$yhi + 0.2}]
}

# supply trunks and the tap strips on them
foreach tap $taps {
    lassign $tap rail ty x0
    set tx [expr {$rail eq "vss" ? $x_vss : $x_vdd}]
    paint_um m1 [expr {$tx - 0.3}] [expr {$ty - 0.17}] $x0 [expr {$ty + 0.17}]
    via1_at $tx $ty
}
foreach tx [list $x_vss $x_vdd] {
    paint_um m2 [expr {$tx - $power_w / 2}] 0.0 [expr {$tx + $power_w / 2}] $ytop
}

# ----------------------------------------------------------------------
# Flat cell, labels and output
# ----------------------------------------------------------------------
flatten ddccta
load ddccta
snap internal
set index 1
foreach port $ports {
    if {![dict exists $label_at $port]} {fail "port $port has no track"}
    lassign [dict get $label_at $port] lx ly
    box values [u [expr {$lx - 0.1}]] [u [expr {$ly - 0.1}]] [u [expr {$lx + 0.1}]] [u [expr {$ly + 0.1}]]
    label $port c metal3
    port make $index
    incr index
}
dict for {net at} $label_at {
    if {[lsearch -exact $ports $net] >= 0} continue
    lassign $at lx ly
    box values [u [expr {$lx - 0.1}]] [u [expr {$ly - 0.1}]] [u [expr {$lx + 0.1}]] [u [expr {$ly + 0.1}]]
    label $net c metal3
}

select top cell
puts "ddccta: [llength $placed] instances, [expr {[llength $all_stubs]}] terminals, box [box values]"
gds write [file join $outdir ddccta.gds]
save [file join $outdir ddccta]
quit -noprompt
