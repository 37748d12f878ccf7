# transconductor sizes in um, as in the gm_cell schematic
set gm_sizes {
    resistor_width 0.5
    tail_segments 10  tail_segment 147
    tail_w 14  tail_l 14
    pair_w 23.5  pair_l 19
    dda_w 4  dda_l 4
    switch_p_w 4  switch_p_l 0.5
    switch_n_w 2  switch_n_l 0.5
    fix_segments 5  fix_segment 11.45
    b2_segments 8  b1_segments 4  b0_segments 2  trim_segment 55.6
    load_w 3  load_l 80
    load_fingers 4  loadc_fingers 1  diode_fingers 5
    load_resistor 3885  loadc_resistor 15540  diode_resistor 3108  load_bar 155.4
}
set variants {
    gm_1u26 {rscale 1 iscale 1 vbp vbp_unit vbn vbn_unit}
    gm_2u33 {rscale 0.435 iscale 1.84 vbp vbp_damp vbn vbn_damp}
    gm_0u96 {rscale 1.24 iscale 0.76 vbp vbp_damp vbn vbn_damp}
}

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

# inner nets labelled in the top cell, for the benches' probes and capsym's
# net pairs
set gm_probed {sp sn ts_p ts_n lf_p lf_n lc_p lc_n ds1_p ds1_n ds2_p ds2_n ds3_p ds3_n
    da db tda tdb cmc cms dc_c dc_s dmid}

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

# rows from the top: each is {items taps}, a tap {type side left_net right_net first last ?exit?}.
# A ring tap closes the top and bottom strips with strips at both ends, for
# wells whose devices are too tall for two strips to reach (LU.a). A ring's
# tie leaves upward unless its exit is down.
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

    # the pair as a cross-coupled quad of halves, A B over B A, so that the
    # mirror maps A onto B and both devices share the centroid on the axis
    lappend rows [list [list \
        [mos_item pmos $pair_w $pair_l 1 {d outp g inn s sp} {d outn g inp s sn}] \
        [mos_item pmos $dda_w $dda_l 1 {d cms g outp s da} {d cms g outn s db}] \
        [mos_item pmos $dda_w $dda_l 1 {d cmc g vcm s da} {d cmc g vcm s db}]] \
        {{n ring sp sn 0 0} {n ring da db 1 2}}]
    lappend rows [list [list \
        [mos_item pmos $pair_w $pair_l 1 {d outn g inp s sn} {d outp g inn s sp}]] \
        {{n ring sn sp 0 0 down}}]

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

proc tap_exit {tap} {
    lassign $tap type side left right first last exit
    if {$side eq "bottom"} {return down}
    if {$exit eq ""} {return up}
    return $exit
}

proc draw_gm {name rscale iscale bias} {
    global gm_rail_pitch gm_spine_start gm_ports gm_probed gm_cell
    set rows [gm_rows $rscale $iscale]
    set fixed {vdd vss vbp vbn vcm tr0 tr0b tr1 tr1b tr2 tr2b}

    # bands: the lower part of channel r takes row r's upward terminals,
    # the upper part of channel r+1 its downward ones
    set bands [dict create]
    set mirror_pairs [dict create]
    set pairs {}
    set r 0
    foreach row $rows {
        lassign $row items taps
        foreach item $items {
            foreach lt [lindex $item 2] rt [lindex $item 3] {
                set band [expr {[lindex $lt 3] eq "up" ? "$r lower" : "[expr {$r + 1}] upper"}]
                dict lappend bands $band [lindex $lt 0] [lindex $rt 0]
                dict lappend mirror_pairs $band [list [lindex $lt 0] [lindex $rt 0]]
                lappend pairs [lindex $lt 0] [lindex $rt 0]
            }
        }
        foreach tap $taps {
            lassign $tap type side left right
            set band [expr {[tap_exit $tap] eq "up" ? "$r lower" : "[expr {$r + 1}] upper"}]
            dict lappend bands $band $left $right
            dict lappend mirror_pairs $band [list $left $right]
            lappend pairs $left $right
        }
        incr r
    }
    foreach band [dict keys $bands] {dict set bands $band [lsort -unique [dict get $bands $band]]}
    set band_order {}
    foreach r [lsort -integer [lsort -unique [lmap b [dict keys $bands] {lindex $b 0}]]] {
        foreach part {upper lower} {
            if {[dict exists $bands "$r $part"]} {lappend band_order "$r $part"}
        }
    }

    # tracks: a differential pair shares one track, its p net left of the axis
    # and its n net right of it, so both see the same neighbours and drops.
    # A net that is its own mirror image keeps a track of its own. A reversed
    # pair is twisted instead.
    set own_image $fixed
    dict for {band items} $mirror_pairs {
        foreach item $items {
            lassign $item left right
            if {$left eq $right} {lappend own_image $left}
        }
    }
    # a net's own side is where it first appears; a pair found the other way
    # round (the quad's second row) is reversed
    set home [dict create]
    foreach {left right} $pairs {
        if {$left eq $right} continue
        if {![dict exists $home $left]} {dict set home $left left}
        if {![dict exists $home $right]} {dict set home $right right}
    }

    # a port's first rail must reach both sides for the biquad's trunks, so
    # its pair is twisted there as well
    set first_band [dict create]
    foreach band $band_order {
        foreach net [dict get $bands $band] {
            if {$net in $gm_ports && ![dict exists $first_band $net]} {dict set first_band $net $band}
        }
    }

    set tracks [dict create]
    set twists [dict create]
    foreach band $band_order {
        set candidates {}
        foreach item [lsort -unique [dict get $mirror_pairs $band]] {
            lassign $item left right
            if {$left ni $own_image && $right ni $own_image} {lappend candidates $item}
        }
        set uses [dict create]
        foreach item $candidates {foreach net $item {dict incr uses $net}}
        set partner [dict create]
        foreach item $candidates {
            lassign $item left right
            if {[dict get $uses $left] == 1 && [dict get $uses $right] == 1} {
                dict set partner $left $right
                dict set partner $right {}
            }
        }
        # a reversed pair gets a link track beside its own, and the two cross
        # at the axis, which takes each net back to its own side
        set list {}
        foreach net [dict get $bands $band] {
            if {![dict exists $partner $net]} {
                lappend list [list $net]
            } elseif {[dict get $partner $net] ne ""} {
                set other [dict get $partner $net]
                lappend list [list $net $other]
                set first [expr {[dict exists $first_band $net] && [dict get $first_band $net] eq $band}]
                if {[dict get $home $net] eq "right" || $first} {
                    lappend list [list $other $net]
                    dict lappend twists $band [list $net $other]
                }
            }
        }
        dict set tracks $band $list
    }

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
        set upper [expr {[dict exists $tracks "$r upper"] ? [llength [dict get $tracks "$r upper"]] : 0}]
        set lower [expr {[dict exists $tracks "$r lower"] ? [llength [dict get $tracks "$r lower"]] : 0}]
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
            set strip [expr {[tap_exit $tap] eq "down" ? $bottom_strip : $top_strip}]
            set reach [expr {$side eq "ring" ? 0.9 : 0.3}]
            foreach sign {1 -1} net [list $left $right] {
                set u1 [expr {$sign * ($x1 - $reach)}]
                set u2 [expr {$sign * ($x2 + 1.3)}]
                tap_strip $type [expr {min($u1, $u2)}] [expr {max($u1, $u2)}] $strip
                set vx [expr {$sign * ($x2 + 0.9)}]
                via via1 [expr {$vx - 0.15}] [expr {$strip + 0.15}] [expr {$vx + 0.15}] [expr {$strip + 0.45}]
                set band [expr {[tap_exit $tap] eq "down" ? "[expr {$r + 1}] upper" : "$r lower"}]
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
                    set high [expr {max($high, $top_strip + 1.0)}]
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
    dict for {band list} $tracks {
        lassign $band r part
        set k 0
        foreach track $list {
            if {$part eq "upper"} {
                set y [expr {[lindex $channel_top $r] - $margin - 0.2 - $k * $gm_rail_pitch}]
            } else {
                set y [expr {[lindex $channel_bottom $r] + $margin + 0.2 + $k * $gm_rail_pitch}]
            }
            dict set rail_y $band [lindex $track 0] left $y
            dict set rail_y $band [lindex $track end] right $y
            incr k
        }
    }

    # at each crossing one net of the pair stays on metal3 and the other
    # passes on metal2; a pair that crosses again swaps the two
    set bridged [dict create]
    set crossings [dict create]
    dict for {band list} $twists {
        foreach twist $list {
            set key [lsort $twist]
            dict incr crossings $key
            lassign $twist reversed other
            set net [expr {[dict get $crossings $key] % 2 ? $reversed : $other}]
            dict set bridged $band $net 1
        }
    }

    set span [dict create]
    foreach t $terms {
        lassign $t net x y band
        set ry [dict get $rail_y $band $net [expr {$x < 0 ? "left" : "right"}]]
        rect m2 [expr {$x - 0.1}] [expr {min($y, $ry)}] [expr {$x + 0.1}] [expr {max($y, $ry)}]
        via via2 [expr {$x - 0.15}] [expr {$ry - 0.15}] [expr {$x + 0.15}] [expr {$ry + 0.15}]
        dict lappend span "$band $net" $x
    }
    set first_rail [dict create]
    set probes [dict create]
    set spine_y [dict create]
    foreach band $band_order {
        foreach net [dict get $bands $band] {
            set sides [dict get $rail_y $band $net]
            set xs [dict get $span "$band $net"]
            set taps {}
            if {[dict exists $spines $net]} {set taps [dict get $spines $net]}
            if {$net in $fixed} {
                set line [expr {[dict exists $bias $net] ? [dict get $bias $net] : $net}]
                set taps [lines_of $line]
            }

            # a twisted net: one rail on each side, each ending at the
            # crossing; a port's first rail reaches 13.5 um past the axis
            # on both sides for the biquad's trunks
            set first [expr {$net in $gm_ports && ![dict exists $first_rail $net]}]
            if {$first} {dict set first_rail $net $sides}
            set pieces {}
            if {[dict size $sides] == 2 && [dict get $sides left] != [dict get $sides right]} {
                set end [expr {[dict exists $bridged $band $net] ? 1.0 : 0.0}]
                foreach side {left right} sign {-1 1} {
                    set side_xs [lmap x $xs {expr {$sign * $x > 0 ? $x : [continue]}}]
                    set side_taps [lmap x $taps {expr {$sign * $x > 0 ? $x : [continue]}}]
                    lappend side_xs [expr {$sign * $end}]
                    if {$first} {lappend side_xs [expr {$sign * 13.5}]}
                    lappend pieces [list [dict get $sides $side] $side_xs $side_taps]
                }
            } else {
                if {$first} {lappend xs -13.5 13.5}
                lappend pieces [list [lindex [dict values $sides] 0] $xs $taps]
            }

            foreach piece $pieces {
                lassign $piece y xs taps
                set xs [concat $xs $taps]
                rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
                if {$net in $gm_probed && ![dict exists $probes $net]} {
                    dict set probes $net [list [lindex $xs 0] $y]
                }
                foreach x $taps {
                    via via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
                    rect m4 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
                    if {[dict exists $spines $net]} {dict lappend spine_y "$net $x" $y}
                }
            }
        }
    }

    # the crossings: a metal3 jog on the axis, and a metal2 jog under it
    dict for {band list} $twists {
        foreach twist $list {
            foreach net $twist {
                set low [expr {min([dict get $rail_y $band $net left], [dict get $rail_y $band $net right])}]
                set high [expr {max([dict get $rail_y $band $net left], [dict get $rail_y $band $net right])}]
                if {![dict exists $bridged $band $net]} {
                    rect m3 -0.25 [expr {$low - 0.2}] 0.25 [expr {$high + 0.2}]
                    continue
                }
                foreach side {left right} sign {-1 1} {
                    set y [dict get $rail_y $band $net $side]
                    via via2 [expr {$sign * 1.0 - 0.15}] [expr {$y - 0.15}] [expr {$sign * 1.0 + 0.15}] [expr {$y + 0.15}]
                    rect m2 [expr {min(0, $sign * 1.0) - 0.15}] [expr {$y - 0.15}] [expr {max(0, $sign * 1.0) + 0.15}] [expr {$y + 0.15}]
                }
                rect m2 -0.15 [expr {$low - 0.15}] 0.15 [expr {$high + 0.15}]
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

