drc off
crashbackups stop

# transconductor sizes in um, as in the gm_cell schematic
set gm_sizes {
    resistor_width 0.5
    tail_segments 10  tail_segment 110
    tail_w 14  tail_l 14
    pair_w 47  pair_l 19
    dda_w 4  dda_l 4
    switch_p_w 4  switch_p_l 0.5
    switch_n_w 2  switch_n_l 0.5
    fix_segments 5  fix_segment 53
    b2_segments 8  b1_segments 4  b0_segments 2  trim_segment 55.6
    load_w 3  load_l 80
    load_fingers 4  loadc_fingers 1  diode_fingers 5
    load_resistor 2912.5  loadc_resistor 11650  diode_resistor 2330  load_bar 116.5
}
set variants {
    gm_1u26 {rscale 1 iscale 1 vbp vbp_unit vbn vbn_unit}
    gm_2u33 {rscale 0.47 iscale 1.84 vbp vbp_damp vbn vbn_damp}
}

# capacitor array
set unit 28.8
set pitch_x 30.6
set pitch_y 30.6
set channel 10.0
set axis_x 29.0
set stub_offset 2.5
set trunk_x {x1 8 x2 12}
set dummy_width 3.0
set pair_nodes {x1 x2 x2 x1}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# the kit's via procedures read the box in internal units
proc via {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    units internal
    sg13g2::${kind}_draw
    units microns
}

proc place {def name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent $x $y
    } else {
        getcell $def $orient child 0 0 parent $x $y
    }
    identify $name
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

set cap_unit [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
set cap_side [magic::gencell_makecell sg13g2::cap_cmim w $dummy_width l $unit]
set cap_end [magic::gencell_makecell sg13g2::cap_cmim w $unit l $dummy_width]
set cap_corner [magic::gencell_makecell sg13g2::cap_cmim w $dummy_width l $dummy_width]

# static lines run down the axis on metal4, mirror-symmetric about it
set bundle {vss vdd vbp_damp vbp_unit tr2 tr1 tr0 shorten vcm precharge tr0b tr1b tr2b vbn_unit vbn_damp vdd vss}
set bundle_pitch 0.8
set bundle_half [expr {([llength $bundle] - 1) / 2}]
proc lines_of {net} {
    global bundle bundle_pitch bundle_half
    set result {}
    set index 0
    foreach name $bundle {
        if {$name eq $net} {lappend result [expr {($index - $bundle_half) * $bundle_pitch}]}
        incr index
    }
    return $result
}
set line(vcm) [lindex [lines_of vcm] 0]
set line(shorten) [lindex [lines_of shorten] 0]
set line(precharge) [lindex [lines_of precharge] 0]

# via1 pads of a generated device, merged, in um of the device
proc device_pads {def} {
    writeall force $def
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {set scale [expr {0.01 * $num / $den}]}
    set rects {}
    set inside 0
    foreach textline [split $text \n] {
        if {[regexp {^<< (\S+) >>} $textline -> layer]} {set inside [expr {$layer eq "via1"}]; continue}
        if {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $textline -> a b c d]} {
            lappend rects [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    set merged 1
    while {$merged} {
        set merged 0
        set out {}
        foreach r $rects {
            set joined 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] a b c d
                lassign $r e f g h
                if {$e <= $c + 1e-6 && $g >= $a - 1e-6 && $f <= $d + 1e-6 && $h >= $b - 1e-6} {
                    lset out $i [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
                    set joined 1
                    set merged 1
                    break
                }
            }
            if {!$joined} {lappend out $r}
        }
        set rects $out
    }
    return $rects
}

# the pad that covers x; with several, the highest or lowest
proc pad_at {pads x {which top}} {
    set best {}
    foreach r $pads {
        lassign $r a b c d
        if {$x >= $a - 1e-6 && $x <= $c + 1e-6} {
            if {$best eq "" || ($which eq "top" && $d > [lindex $best 3]) || ($which eq "bottom" && $b < [lindex $best 1])} {
                set best $r
            }
        }
    }
    if {$best eq ""} {error "no pad at $x"}
    return $best
}

proc device_box {def} {
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {set scale [expr {0.01 * $num / $den}]}
    set box {1e9 1e9 -1e9 -1e9}
    set skip 0
    foreach textline [split $text \n] {
        if {[regexp {^<< (\S+) >>} $textline -> layer]} {set skip [expr {$layer in {checkpaint labels properties}}]; continue}
        if {!$skip && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $textline -> a b c d]} {
            set box [list [expr {min([lindex $box 0], $a * $scale)}] [expr {min([lindex $box 1], $b * $scale)}] \
                [expr {max([lindex $box 2], $c * $scale)}] [expr {max([lindex $box 3], $d * $scale)}]]
        }
    }
    return $box
}

# a row item is {def x nets_left nets_right terminals}; a terminal is {key x y direction}
# with x and y in the device, and key an index into the nets
set mos_defs {}
proc mos_def {type w l nf} {
    global mos_defs
    set key "$type $w $l $nf"
    if {![dict exists $mos_defs $key]} {
        set def [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf botc 0]
        set pads [device_pads $def]
        set pitch [expr {$l + 0.38}]
        set terms {}
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {($k - $nf / 2.0) * $pitch}]
            lassign [pad_at $pads $x bottom] a b c d
            lappend terms [list [expr {$k % 2 == 0 ? "d" : "s"}] [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] down]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
            lassign [pad_at $pads $x top] a b c d
            lappend terms [list g $x [expr {($b + $d) / 2}] up]
        }
        dict set mos_defs $key [list $def $terms [device_box $def]]
    }
    return [dict get $mos_defs $key]
}

proc res_def {length bars} {
    global mos_defs gm_sizes
    set key "rppd $length $bars"
    if {![dict exists $mos_defs $key]} {
        set def [magic::gencell_makecell sg13g2::rppd w [dict get $gm_sizes resistor_width] l $length nx $bars bar 0]
        set pads [device_pads $def]
        set terms {}
        for {set k 0} {$k < $bars} {incr k} {
            set x [expr {($k - ($bars - 1) / 2.0) * 0.98}]
            lassign [pad_at $pads $x top] a b c d
            lappend terms [list $k [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] up]
            lassign [pad_at $pads $x bottom] a b c d
            lappend terms [list $k [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] down]
        }
        dict set mos_defs $key [list $def $terms [device_box $def]]
    }
    return [dict get $mos_defs $key]
}

# an item is a device placed at x on the left and mirrored on the right:
# {def x left_terminals right_terminals straps}, terminals {net x y direction}
proc mos_item {type w l nf left right} {
    lassign [mos_def $type $w $l $nf] def terms box
    set lt {}
    set rt {}
    foreach t $terms {
        lassign $t key x y direction
        lappend lt [list [dict get $left $key] $x $y $direction]
        lappend rt [list [dict get $right $key] $x $y $direction]
    }
    return [list $def 0 $lt $rt {} $box]
}

# a column of single-finger devices on shared drain, source and gate lines
proc stack_item {type w l fingers left right} {
    lassign [mos_def $type $w $l 1] def terms box
    lassign $box bx1 by1 bx2 by2
    set pitch [expr {$by2 - $by1 + 0.4}]
    set copies {}
    for {set k 0} {$k < $fingers} {incr k} {lappend copies [expr {-$k * $pitch}]}
    set lt {}
    set rt {}
    set extras {}
    foreach t $terms {
        lassign $t key x y direction
        if {$direction eq "up"} {
            set y [expr {$y - ($fingers - 1) * $pitch}]
        } else {
            # drains and sources leave sideways, clear of the gate contacts below
            set out [expr {$x > 0 ? 1 : -1}]
            foreach dy $copies {
                set yc [expr {$y + $dy}]
                lappend extras [list m2 [expr {min($x - $out * 0.1, $x + $out * 0.7)}] [expr {$yc - 0.1}] \
                    [expr {max($x - $out * 0.1, $x + $out * 0.7)}] [expr {$yc + 0.1}]]
                lappend extras [list m1 [expr {min($x - $out * 0.1, $x + $out * 0.45)}] [expr {$yc - 0.15}] \
                    [expr {max($x - $out * 0.1, $x + $out * 0.45)}] [expr {$yc + 0.15}]]
            }
            set x [expr {$x + $out * 0.6}]
        }
        lappend lt [list [dict get $left $key] $x $y $direction]
        lappend rt [list [dict get $right $key] $x $y $direction]
    }
    set box [list [expr {$bx1 - 0.8}] [expr {$by1 - ($fingers - 1) * $pitch}] [expr {$bx2 + 0.8}] $by2]
    return [list $def 0 $lt $rt {} $box $copies $extras]
}

# a bank of rppd bars; a chain is {count start end start_right end_right side},
# and the bars at both ends are shorted dummies
proc bank_item {length chains} {
    set bars 2
    foreach chain $chains {incr bars [lindex $chain 0]}
    lassign [res_def $length $bars] def terms box
    foreach t $terms {
        lassign $t k x y direction
        set pad($k,$direction) [list $x $y]
    }
    set lt {}
    set rt {}
    set straps {}
    foreach k [list 0 [expr {$bars - 1}]] {
        foreach direction {up down} {
            lassign $pad($k,$direction) x y
            lappend lt [list vss $x $y $direction]
            lappend rt [list vss $x $y $direction]
        }
    }
    set first 1
    foreach chain $chains {
        lassign $chain count start_l end_l start_r end_r side
        set other [expr {$side eq "up" ? "down" : "up"}]
        lassign $pad($first,$side) x y
        lappend lt [list $start_l $x $y $side]
        lappend rt [list $start_r $x $y $side]
        set enter $side
        for {set k $first} {$k < $first + $count} {incr k} {
            set leave [expr {$enter eq "up" ? "down" : "up"}]
            if {$k < $first + $count - 1} {
                lassign $pad($k,$leave) xa y
                lassign $pad([expr {$k + 1}],$leave) xb y
                lappend straps [list $xa $xb $y]
            } else {
                lassign $pad($k,$leave) x y
                lappend lt [list $end_l $x $y $leave]
                lappend rt [list $end_r $x $y $leave]
            }
            set enter $leave
        }
        incr first $count
    }
    return [list $def 0 $lt $rt $straps $box]
}

proc tap_box {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        rect nsubdiff $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        rect psubdiff $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc tap_strip {type x1 x2 y} {
    tap_box $type $x1 $y $x2 [expr {$y + 0.6}]
}

set gm_rail_pitch 1.0
set gm_spine_start 16.0
set gm_ports {inp inn outp outn}

# inner nets that the benches probe by name
set gm_probed {sp sn ts_p ts_n lf_p lf_n lc_p lc_n}

# the kit's grid is 5 nm, so a scaled bar is rounded to it
proc on_grid {length} {
    return [expr {round($length * 200) / 200.0}]
}

# bars of load_bar each that make up one schematic resistor
proc bar_count {length} {
    global gm_sizes
    set bar [dict get $gm_sizes load_bar]
    set count [expr {round($length / $bar)}]
    if {abs($count * $bar - $length) > 1e-6} {error "$length um is no whole number of $bar um bars"}
    return $count
}

# rows from the top: each is {items taps}, a tap {type side left_net right_net first last}.
# A ring tap closes the top and bottom strips with strips at both ends, for
# wells whose devices are too tall for two strips to reach (LU.a).
proc gm_rows {rscale iscale} {
    global gm_sizes
    dict with gm_sizes {}
    set rows {}

    lappend rows [list [list \
        [mos_item pmos $tail_w $tail_l 1 {d sp g vbp s ts_p} {d sn g vbp s ts_n}] \
        [mos_item pmos $tail_w $tail_l 1 {d da g vbp s tda} {d db g vbp s tdb}] \
        [mos_item pmos $switch_p_w $switch_p_l 1 {d ds1_p g tr2 s ds2_p} {d ds1_n g tr2 s ds2_n}] \
        [mos_item pmos $switch_p_w $switch_p_l 1 {d ds2_p g tr1 s ds3_p} {d ds2_n g tr1 s ds3_n}] \
        [mos_item pmos $switch_p_w $switch_p_l 1 {d ds3_p g tr0 s dmid} {d ds3_n g tr0 s dmid}]] \
        {{n ring vdd vdd 0 4}}]

    # one chain per schematic resistor, whose bars LVS merges in series
    set chains [list \
        [list [bar_count $loadc_resistor] lc_p vss lc_n vss up] \
        [list [bar_count $load_resistor] lf_p vss lf_n vss up] \
        [list [bar_count $diode_resistor] dc_c vss dc_s vss up]]
    set tail_bar [on_grid [expr {$tail_segment / $iscale}]]
    lappend rows [list [list \
        [bank_item $tail_bar [list [list $tail_segments vdd ts_p vdd ts_n up] [list $tail_segments vdd tda vdd tdb up]]] \
        [bank_item [on_grid [expr {$load_bar / $iscale}]] $chains]] {}]

    lappend rows [list [list \
        [mos_item pmos $pair_w $pair_l 1 {d outp g inn s sp} {d outn g inp s sn}] \
        [mos_item pmos $dda_w $dda_l 1 {d cms g outp s da} {d cms g outn s db}] \
        [mos_item pmos $dda_w $dda_l 1 {d cmc g vcm s da} {d cmc g vcm s db}]] \
        {{n ring sp sn 0 0} {n ring da db 1 2}}]

    set fix [on_grid [expr {$fix_segment * $rscale}]]
    set trim [on_grid [expr {$trim_segment * $rscale}]]
    lappend rows [list [list \
        [bank_item $fix [list [list $fix_segments sp ds1_p sn ds1_n down]]] \
        [bank_item $trim [list [list $b2_segments ds1_p ds2_p ds1_n ds2_n up] \
            [list $b1_segments ds2_p ds3_p ds2_n ds3_n up] [list $b0_segments ds3_p dmid ds3_n dmid up]]]] {}]

    lappend rows [list [list \
        [mos_item nmos $switch_n_w $switch_n_l 1 {d ds1_p g tr2b s ds2_p} {d ds1_n g tr2b s ds2_n}] \
        [mos_item nmos $switch_n_w $switch_n_l 1 {d ds2_p g tr1b s ds3_p} {d ds2_n g tr1b s ds3_n}] \
        [mos_item nmos $switch_n_w $switch_n_l 1 {d ds3_p g tr0b s dmid} {d ds3_n g tr0b s dmid}] \
        [stack_item nmos $load_w $load_l $load_fingers {d outp g vbn s lf_p} {d outn g vbn s lf_n}] \
        [stack_item nmos $load_w $load_l $loadc_fingers {d outp g cmc s lc_p} {d outn g cmc s lc_n}] \
        [stack_item nmos $load_w $load_l $diode_fingers {d cmc g cmc s dc_c} {d cms g cms s dc_s}]] \
        {{p bottom vss vss 0 5}}]
    return $rows
}

proc draw_gm {name rscale iscale bias} {
    global gm_rail_pitch gm_spine_start gm_ports gm_probed gm_cell
    set rows [gm_rows $rscale $iscale]
    set fixed {vdd vss vbp vbn vcm tr0 tr0b tr1 tr1b tr2 tr2b}

    # bands: the lower part of channel r takes row r's upward terminals,
    # the upper part of channel r+1 its downward ones
    set bands [dict create]
    set pairs {}
    set r 0
    foreach row $rows {
        lassign $row items taps
        foreach item $items {
            foreach lt [lindex $item 2] rt [lindex $item 3] {
                set band [expr {[lindex $lt 3] eq "up" ? "$r lower" : "[expr {$r + 1}] upper"}]
                dict lappend bands $band [lindex $lt 0] [lindex $rt 0]
                lappend pairs [lindex $lt 0] [lindex $rt 0]
            }
        }
        foreach tap $taps {
            lassign $tap type side left right
            set band [expr {$side in {top ring} ? "$r lower" : "[expr {$r + 1}] upper"}]
            dict lappend bands $band $left $right
            lappend pairs $left $right
        }
        incr r
    }
    foreach band [dict keys $bands] {dict set bands $band [lsort -unique [dict get $bands $band]]}

    # spines for nets that span bands and are not on the axis lines
    set count [dict create]
    dict for {band nets} $bands {foreach net $nets {dict incr count $net}}
    set slot_left 0
    set slot_right 0
    set spines [dict create]
    foreach {left right} $pairs {
        if {$left in $fixed || [dict exists $spines $left] || [dict get $count $left] < 2} continue
        set unit $gm_spine_start
        if {$left eq $right} {
            set slot [expr {max($slot_left, $slot_right)}]
            dict set spines $left [list [expr {-$unit - $slot * $gm_rail_pitch}] [expr {$unit + $slot * $gm_rail_pitch}]]
            set slot_left [expr {$slot + 1}]
            set slot_right [expr {$slot + 1}]
        } else {
            dict set spines $left [list [expr {-$unit - $slot_left * $gm_rail_pitch}]]
            dict set spines $right [list [expr {$unit + $slot_right * $gm_rail_pitch}]]
            incr slot_left
            incr slot_right
        }
    }
    set inner [expr {$gm_spine_start + max($slot_left, $slot_right) * $gm_rail_pitch + 2.0}]

    # x placement of the left half, outward from the spines
    set placed {}
    set extents {}
    set width 0
    foreach row $rows {
        lassign $row items taps
        set starts {}
        foreach tap $taps {lappend starts [lindex $tap 4]}
        set cursor [expr {-$inner}]
        set row_items {}
        set ymax -1e9
        set ymin 1e9
        set index 0
        foreach item $items {
            lassign [lindex $item 5] bx1 by1 bx2 by2
            set gap [expr {$index in $starts && $index > 0 ? 6.0 : 2.5}]
            set x [expr {$cursor - $gap - $bx2}]
            set cursor [expr {$x + $bx1}]
            lset item 1 $x
            lappend row_items $item
            set ymax [expr {max($ymax, $by2)}]
            set ymin [expr {min($ymin, $by1)}]
            incr index
        }
        set width [expr {max($width, -$cursor)}]
        set sides [lmap tap $taps {lindex $tap 1}]
        if {"top" in $sides || "ring" in $sides} {set ymax [expr {$ymax + 2.0}]}
        if {"bottom" in $sides || "ring" in $sides} {set ymin [expr {$ymin - 1.7}]}
        lappend placed [list $row_items $taps]
        lappend extents [list $ymin $ymax]
    }

    # channel heights and row origins, from the top of the cell at 0
    set margin 1.2
    set top 0.0
    set channel_top {}
    set channel_bottom {}
    set origins {}
    for {set r 0} {$r <= [llength $rows]} {incr r} {
        set upper [expr {[dict exists $bands "$r upper"] ? [llength [dict get $bands "$r upper"]] : 0}]
        set lower [expr {[dict exists $bands "$r lower"] ? [llength [dict get $bands "$r lower"]] : 0}]
        set height [expr {3 * $margin + ($upper + $lower) * $gm_rail_pitch}]
        lappend channel_top $top
        set top [expr {$top - $height}]
        lappend channel_bottom $top
        if {$r < [llength $rows]} {
            lassign [lindex $extents $r] ymin ymax
            set origin [expr {$top - $ymax}]
            lappend origins $origin
            set top [expr {$origin + $ymin}]
        }
    }
    set bottom $top

    cellname create $name
    load $name
    set terms {}
    set r 0
    foreach row $placed origin $origins {
        lassign $row items taps
        lassign [lindex $extents $r] ymin ymax
        set index 0
        foreach item $items {
            lassign $item def x lt rt straps box copies extras
            if {$copies eq ""} {set copies 0}
            foreach extra $extras {
                lassign $extra layer x1 y1 x2 y2
                rect $layer [expr {$x + $x1}] [expr {$origin + $y1}] [expr {$x + $x2}] [expr {$origin + $y2}]
                rect $layer [expr {-$x - $x2}] [expr {$origin + $y1}] [expr {-$x - $x1}] [expr {$origin + $y2}]
            }
            set k 0
            foreach dy $copies {
                place $def device_${r}_${index}_${k}_l $x [expr {$origin + $dy}]
                place $def device_${r}_${index}_${k}_r [expr {-$x}] [expr {$origin + $dy}] h
                incr k
            }
            incr index
            foreach t $lt u $rt {
                lassign $t net tx ty direction
                set band [expr {$direction eq "up" ? "$r lower" : "[expr {$r + 1}] upper"}]
                lappend terms [list $net [expr {$x + $tx}] [expr {$origin + $ty}] $band]
                lappend terms [list [lindex $u 0] [expr {-$x - $tx}] [expr {$origin + $ty}] $band]
            }
            foreach strap $straps {
                lassign $strap xa xb y
                foreach sign {1 -1} {
                    set u1 [expr {$sign * ($x + $xa)}]
                    set u2 [expr {$sign * ($x + $xb)}]
                    rect m2 [expr {min($u1, $u2) - 0.18}] [expr {$origin + $y - 0.14}] \
                        [expr {max($u1, $u2) + 0.18}] [expr {$origin + $y + 0.14}]
                }
            }
        }
        foreach tap $taps {
            lassign $tap type side left right first last
            set x1 1e9
            set x2 -1e9
            set y1 1e9
            set y2 -1e9
            foreach item [lrange $items $first $last] {
                lassign [lindex $item 5] bx1 by1 bx2 by2
                set x1 [expr {min($x1, [lindex $item 1] + $bx1)}]
                set x2 [expr {max($x2, [lindex $item 1] + $bx2)}]
                set y1 [expr {min($y1, $by1)}]
                set y2 [expr {max($y2, $by2)}]
            }
            set top_strip [expr {$origin + $ymax - 1.2}]
            set bottom_strip [expr {$origin + $ymin + 0.3}]
            set strip [expr {$side eq "bottom" ? $bottom_strip : $top_strip}]
            set reach [expr {$side eq "ring" ? 0.9 : 0.3}]
            foreach sign {1 -1} net [list $left $right] {
                set u1 [expr {$sign * ($x1 - $reach)}]
                set u2 [expr {$sign * ($x2 + 1.3)}]
                tap_strip $type [expr {min($u1, $u2)}] [expr {max($u1, $u2)}] $strip
                set vx [expr {$sign * ($x2 + 0.9)}]
                via via1 [expr {$vx - 0.15}] [expr {$strip + 0.15}] [expr {$vx + 0.15}] [expr {$strip + 0.45}]
                set band [expr {$side eq "bottom" ? "[expr {$r + 1}] upper" : "$r lower"}]
                lappend terms [list $net $vx [expr {$strip + 0.3}] $band]
                set low [expr {min($origin + $y1, $strip - 0.4)}]
                set high [expr {max($origin + $y2, $strip + 1.0)}]
                set outer [expr {min($u1, $u2) - 0.4}]
                set inner [expr {max($u1, $u2) + 0.4}]
                if {$side eq "ring"} {
                    tap_strip $type [expr {min($u1, $u2)}] [expr {max($u1, $u2)}] $bottom_strip
                    foreach end [list [expr {$x1 - 0.9}] [expr {$x2 + 0.7}]] {
                        set v1 [expr {$sign * $end}]
                        set v2 [expr {$sign * ($end + 0.6)}]
                        tap_box $type [expr {min($v1, $v2)}] $bottom_strip [expr {max($v1, $v2)}] [expr {$top_strip + 0.6}]
                    }
                    set low [expr {$bottom_strip - 0.4}]
                }
                if {$type eq "n"} {
                    rect nwell $outer $low $inner $high
                }
            }
        }
        incr r
    }

    # rails, drops, spines and the axis lines
    set rail_y [dict create]
    dict for {band nets} $bands {
        lassign $band r part
        set k 0
        foreach net $nets {
            if {$part eq "upper"} {
                set y [expr {[lindex $channel_top $r] - $margin - 0.2 - $k * $gm_rail_pitch}]
            } else {
                set y [expr {[lindex $channel_bottom $r] + $margin + 0.2 + $k * $gm_rail_pitch}]
            }
            dict set rail_y $band $net $y
            incr k
        }
    }
    set span [dict create]
    foreach t $terms {
        lassign $t net x y band
        set ry [dict get $rail_y $band $net]
        rect m2 [expr {$x - 0.1}] [expr {min($y, $ry)}] [expr {$x + 0.1}] [expr {max($y, $ry)}]
        via via2 [expr {$x - 0.15}] [expr {$ry - 0.15}] [expr {$x + 0.15}] [expr {$ry + 0.15}]
        dict lappend span "$band $net" $x
    }
    set first_rail [dict create]
    set probes [dict create]
    set spine_y [dict create]
    foreach r [lsort -integer [lsort -unique [lmap b [dict keys $bands] {lindex $b 0}]]] {
        foreach part {upper lower} {
            if {![dict exists $bands "$r $part"]} continue
            foreach net [dict get $bands "$r $part"] {
                set y [dict get $rail_y "$r $part" $net]
                set xs [dict get $span "$r $part $net"]
                set taps {}
                if {[dict exists $spines $net]} {set taps [dict get $spines $net]}
                if {$net in $fixed} {
                    set line [expr {[dict exists $bias $net] ? [dict get $bias $net] : $net}]
                    set taps [lines_of $line]
                }
                set xs [concat $xs $taps]
                if {$net in $gm_ports && ![dict exists $first_rail $net]} {
                    dict set first_rail $net $y
                    lappend xs -13.5 13.5
                }
                rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
                if {$net in $gm_probed && ![dict exists $probes $net]} {
                    dict set probes $net [list [lindex $xs 0] $y]
                }
                foreach x $taps {
                    via via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                    rect m4 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
                }
                if {[dict exists $spines $net]} {
                    foreach x [dict get $spines $net] {dict lappend spine_y "$net $x" $y}
                }
            }
        }
    }
    dict for {key ys} $spine_y {
        lassign $key net x
        rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }
    global bundle
    foreach net [lsort -unique $bundle] {
        foreach x [lines_of $net] {rect m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] 0}
    }

    dict set gm_cell $name height [expr {-$bottom}]
    dict set gm_cell $name width [expr {2 * $width}]
    dict set gm_cell $name rails $first_rail
    dict set gm_cell $name probes $probes
}

foreach {name settings} $variants {
    draw_gm $name [dict get $settings rscale] [dict get $settings iscale] [dict create vbp [dict get $settings vbp] vbn [dict get $settings vbn]]
}

cellname create biquad1
load biquad1

# every level from metal FROM up to metal TO, centred on x y, square pads
proc stack {x y from to {half 0.3}} {
    set kinds {via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        set cut [expr {$level == 5 ? 0.41 : $half}]
        via [lindex $kinds [expr {$level - 1}]] [expr {$x - $cut}] [expr {$y - $cut}] \
            [expr {$x + $cut}] [expr {$y + $cut}]
        set pad [expr {$level >= 4 ? 0.45 : $half + 0.1}]
        rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        if {$level < 5} {
            rect m[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}

set plate [expr {($unit - 0.4) / 2.0}]
set span_y [expr {$unit - 0.4 + $channel}]
set pair_pitch [expr {$span_y + $pitch_y}]
set array_y0 [expr {-(3 * $pair_pitch + $span_y) / 2.0}]

proc column_x {column} {
    global axis_x pitch_x
    if {$column < 8} {
        return [expr {-($axis_x + (7 - $column) * $pitch_x)}]
    }
    return [expr {$axis_x + ($column - 8) * $pitch_x}]
}

proc row_y {row} {
    global array_y0 pair_pitch span_y
    return [expr {$array_y0 + ($row / 2) * $pair_pitch + ($row % 2) * $span_y}]
}

# units and their stubs: the left half carries p on track a and n on track b,
# the right half is its mirror image
for {set row 0} {$row < 8} {incr row} {
    set pair [expr {$row / 2}]
    set node [lindex $pair_nodes $pair]
    set center [expr {[row_y [expr {2 * $pair}]] + $span_y / 2.0}]
    set track(a) [expr {$center - 2.0}]
    set track(b) [expr {$center + 2.0}]
    set y [row_y $row]
    for {set column 0} {$column < 16} {incr column} {
        set x [column_x $column]
        set half [expr {($row + $column) % 2 == 0 ? "p" : "n"}]
        place $cap_unit c_${node}${half}_${row}_$column $x $y
        set side [expr {$column < 8 ? -1 : 1}]
        if {($half eq "p") == ($side < 0)} {set level a} else {set level b}
        set ty $track($level)
        if {$row % 2 == 0} {
            set sx [expr {$x + $side * $stub_offset}]
            rect m6 [expr {$sx - 1}] [expr {$center - 6}] [expr {$sx + 1}] [expr {$ty + 1}]
        } else {
            set sx [expr {$x - $side * $stub_offset}]
            rect m6 [expr {$sx - 1}] [expr {$ty - 1}] [expr {$sx + 1}] [expr {$center + 6}]
        }
        via via6 [expr {$sx - 1}] [expr {$ty - 1}] [expr {$sx + 1}] [expr {$ty + 1}]
    }
}

# channel buses, crossed at the axis; one half passes the crossing on
# topmetal1 in the first channel of each node and the other half in the second
set bus_end [expr {[column_x 15] + $stub_offset + 1}]
for {set pair 0} {$pair < 4} {incr pair} {
    set node [lindex $pair_nodes $pair]
    set center [expr {[row_y [expr {2 * $pair}]] + $span_y / 2.0}]
    set a [expr {$center - 2.0}]
    set b [expr {$center + 2.0}]
    set flip [expr {$pair < 2 ? 1 : -1}]
    set pieces [list \
        m7 [expr {-$bus_end}] [expr {$a - 1}] 1 [expr {$a + 1}] \
        m7 -1 [expr {$a - 1}] 1 [expr {$b + 1}] \
        m7 -1 [expr {$b - 1}] $bus_end [expr {$b + 1}] \
        m7 [expr {-$bus_end}] [expr {$b - 1}] -3 [expr {$b + 1}] \
        m7 3 [expr {$a - 1}] $bus_end [expr {$a + 1}] \
        m6 -5 [expr {$a - 1}] -3 [expr {$b + 1}] \
        m6 -5 [expr {$a - 1}] 5 [expr {$a + 1}]]
    foreach {layer x1 y1 x2 y2} $pieces {
        set u1 [expr {$flip * $x1}]
        set u2 [expr {$flip * $x2}]
        rect $layer [expr {min($u1, $u2)}] $y1 [expr {max($u1, $u2)}] $y2
    }
    foreach {x1 y1 x2 y2} [list -5 [expr {$b - 1}] -3 [expr {$b + 1}] 3 [expr {$a - 1}] 5 [expr {$a + 1}]] {
        set u1 [expr {$flip * $x1}]
        set u2 [expr {$flip * $x2}]
        via via6 [expr {min($u1, $u2)}] $y1 [expr {max($u1, $u2)}] $y2
    }
    set tx [dict get $trunk_x $node]
    via via6 [expr {-$tx - 1}] [expr {$a - 1}] [expr {-$tx + 1}] [expr {$a + 1}]
    via via6 [expr {$tx - 1}] [expr {$a - 1}] [expr {$tx + 1}] [expr {$a + 1}]
}

# dummy ring: narrow mim strips with both plates on vss
set side_x [expr {[column_x 15] + $unit / 2.0 + ($pitch_x - $unit) + $dummy_width / 2.0}]
set end_y [expr {[row_y 7] + $unit / 2.0 + ($pitch_x - $unit) + $dummy_width / 2.0}]
set ring [expr {$side_x + $dummy_width / 2.0 + 3.0}]
set ring_y [expr {$end_y + $dummy_width / 2.0 + 3.0}]
set sheet_x [expr {$ring + 2.0}]
set sheet_y [expr {$ring_y + 2.0}]
for {set row 0} {$row < 8} {incr row} {
    set y [row_y $row]
    foreach sign {-1 1} {
        place $cap_side dummy_side_${row}_$sign [expr {$sign * $side_x}] $y
        rect m6 [expr {min($sign * $side_x, $sign * $ring)}] [expr {$y - 1}] \
            [expr {max($sign * $side_x, $sign * $ring)}] [expr {$y + 1}]
        stack [expr {$sign * $ring}] $y 5 6
    }
}
for {set column 0} {$column < 16} {incr column} {
    set x [column_x $column]
    foreach sign {-1 1} {
        place $cap_end dummy_end_${column}_$sign $x [expr {$sign * $end_y}]
        rect m6 [expr {$x - 1}] [expr {min($sign * $end_y, $sign * $ring_y)}] \
            [expr {$x + 1}] [expr {max($sign * $end_y, $sign * $ring_y)}]
        stack $x [expr {$sign * $ring_y}] 5 6
    }
}
foreach sx {-1 1} {
    foreach sy {-1 1} {
        place $cap_corner dummy_corner_${sx}_$sy [expr {$sx * $side_x}] [expr {$sy * $end_y}]
        rect m6 [expr {min($sx * $side_x, $sx * $ring)}] [expr {$sy * $end_y - 1}] \
            [expr {max($sx * $side_x, $sx * $ring)}] [expr {$sy * $end_y + 1}]
    }
    rect m6 [expr {$sx * $ring - 1}] [expr {-$ring_y - 1}] [expr {$sx * $ring + 1}] [expr {$ring_y + 1}]
    foreach sy {-1 1} {
        set inner [expr {$sx * 20.0}]
        rect m6 [expr {min($inner, $sx * $ring)}] [expr {$sy * $ring_y - 1}] \
            [expr {max($inner, $sx * $ring)}] [expr {$sy * $ring_y + 1}]
    }
}
rect m5 [expr {-$sheet_x}] [expr {-$sheet_y}] $sheet_x $sheet_y

# node shorts under the array, one row each, both on the axis
set short_def [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.5 nf 1 botc 0]
set short_top [expr {-$sheet_y - 6.0}]
set trunk_bottom [expr {$short_top - 20.0}]

# a terminal pad dropped on metal2 to a metal3 rail
proc drop {x y_pin y_rail} {
    rect m2 [expr {$x - 0.1}] [expr {min($y_pin, $y_rail)}] [expr {$x + 0.1}] [expr {max($y_pin, $y_rail)}]
    via via2 [expr {$x - 0.15}] [expr {$y_rail - 0.15}] [expr {$x + 0.15}] [expr {$y_rail + 0.15}]
}

proc rail {y x1 x2 {layer m3}} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

proc tie {net y} {
    global line
    via via3 [expr {$line($net) - 0.15}] [expr {$y - 0.15}] [expr {$line($net) + 0.15}] [expr {$y + 0.15}]
    rect m3 [expr {$line($net) - 0.25}] [expr {$y - 0.2}] [expr {$line($net) + 0.25}] [expr {$y + 0.2}]
    rect m4 [expr {$line($net) - 0.2}] [expr {$y - 0.25}] [expr {$line($net) + 0.2}] [expr {$y + 0.25}]
}

foreach {node y0} [list x1 [expr {$short_top - 2}] x2 [expr {$short_top - 10}]] {
    place $short_def ms_pre_${node}p -4 $y0 h
    place $short_def ms_${node} 0 $y0
    place $short_def ms_pre_${node}n 4 $y0
    set tx [dict get $trunk_x $node]
    foreach sign {-1 1} {
        drop [expr {$sign * 3.56}] $y0 [expr {$y0 - 2}]
        drop [expr {$sign * 0.44}] $y0 [expr {$y0 - 2}]
        rail [expr {$y0 - 2}] [expr {$sign * 0.44}] [expr {$sign * $tx}]
        stack [expr {$sign * $tx}] [expr {$y0 - 2}] 3 6
        drop [expr {$sign * 4.44}] $y0 [expr {$y0 - 3}]
        drop [expr {$sign * 4}] [expr {$y0 + 0.5}] [expr {$y0 + 2}]
    }
    drop 0 [expr {$y0 + 0.5}] [expr {$y0 + 3}]
    rail [expr {$y0 - 3}] -4.44 4.44
    rail [expr {$y0 + 2}] -4 4
    rail [expr {$y0 + 3}] 0 $line(shorten)
    tie vcm [expr {$y0 - 3}]
    tie precharge [expr {$y0 + 2}]
    tie shorten [expr {$y0 + 3}]
    set short_gate($node) [expr {$y0 + 3}]
    set short_pre($node) [expr {$y0 + 2}]
    set short_vcm($node) [expr {$y0 - 3}]
}

# substrate tie above the shorts, on vss through the array's metal5
set tap_y [expr {$short_top + 2.5}]
tap -16 [expr {$tap_y - 0.5}] 16 [expr {$tap_y + 0.5}]
foreach x {-15 15} {
    stack $x $tap_y 1 5
    rect m5 [expr {$x - 0.45}] $tap_y [expr {$x + 0.45}] [expr {-$sheet_y + 1}]
}

foreach x [lines_of vss] {stack $x $tap_y 1 4 0.15}

# transconductors under the shorts, each on the axis
set cells {
    xgin gm_1u26 {inp inp inn inn outp x1p outn x1n}
    xdamp gm_2u33 {inp x1p inn x1n outp x1n outn x1p}
    xgint gm_1u26 {inp x1p inn x1n outp outp outn outn}
    xgfb gm_1u26 {inp outp inn outn outp x1n outn x1p}
}
set trunk_of {x1p -8 x1n 8 outp -12 outn 12}
set stack_top [expr {$short_top - 14.0}]
set cursor $stack_top
foreach {instance def nets} $cells {
    place $def $instance 0 $cursor
    set joints [dict create]
    dict for {port net} $nets {
        set y [expr {$cursor + [dict get $gm_cell $def rails $port]}]
        if {[dict exists $trunk_of $net]} {
            set x [dict get $trunk_of $net]
            stack $x $y 3 6
            if {[dict exists $joints $x] && abs([dict get $joints $x] - $y) < 2.5} {
                set other [dict get $joints $x]
                foreach layer {m3 m4 m5} {
                    rect $layer [expr {$x - 0.45}] [expr {min($y, $other)}] [expr {$x + 0.45}] [expr {max($y, $other)}]
                }
            }
            dict set joints $x $y
        } else {
            port_label $net m3 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
        }
    }

    # The probed inner nets are labelled here, because signoff keeps only the
    # top cell's labels. xgin and xgfb are identical, so LVS alone leaves
    # their inner nets unnamed.
    dict for {net point} [dict get $gm_cell $def probes] {
        lassign $point x y
        set y [expr {$cursor + $y}]
        box values [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        paint m3
        label ${instance}_xcore_$net c m3
    }
    set cursor [expr {$cursor - [dict get $gm_cell $def height]}]
}
set trunk_bottom $cursor

foreach net [lsort -unique $bundle] {
    foreach x [lines_of $net] {
        rect m4 [expr {$x - 0.2}] $stack_top [expr {$x + 0.2}] [expr {$tap_y + 1}]
    }
}

# node trunks
foreach {node tx} $trunk_x {
    foreach sign {-1 1} {
        rect m6 [expr {$sign * $tx - 1}] $trunk_bottom [expr {$sign * $tx + 1}] [expr {$array_y0 + 3 * $pair_pitch + $span_y}]
    }
}

# ports
port_label outp m6 -13 [expr {$trunk_bottom + 1}] -11 [expr {$trunk_bottom + 3}]
port_label outn m6 11 [expr {$trunk_bottom + 1}] 13 [expr {$trunk_bottom + 3}]
foreach net {vdd vss vbp_unit vbn_unit vbp_damp vbn_damp tr0 tr0b tr1 tr1b tr2 tr2b vcm shorten precharge} {
    set x [lindex [lines_of $net] 0]
    port_label $net m4 [expr {$x - 0.2}] [expr {$trunk_bottom + 1}] [expr {$x + 0.2}] [expr {$trunk_bottom + 2}]
}

select top cell
puts "biquad1 bbox [box values]"
cellname delete "(UNNAMED)"
writeall force
gds write biquad1.gds
quit -noprompt
