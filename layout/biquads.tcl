drc off
crashbackups stop

# the transconductor cells and the drawing procedures that both biquads share
source [file join [file dirname [info script]] transconductor.tcl]

# capacitor array
set unit 28.8
set pitch_x 30.6
set pitch_y 30.6
set channel 10.0
set axis_x 29.0
set stub_offset 2.5
set dummy_width 3.0

# each biquad: its two nodes (p and n nets), their trunks' distance from the
# axis, the node of each pair of array rows from the bottom, and its cells from
# the top with their port-to-net maps
set biquads {
    biquad1 {
        nodes {x1 {x1p x1n} x2 {outp outn}}
        trunks {x1 8 x2 12}
        rows {x1 x2 x2 x1}
        cells {
            xgin gm_1u26 {inp inp inn inn outp x1p outn x1n}
            xdamp gm_2u33 {inp x1p inn x1n outp x1n outn x1p}
            xgint gm_1u26 {inp x1p inn x1n outp outp outn outn}
            xgfb gm_1u26 {inp outp inn outn outp x1n outn x1p}
        }
    }
    biquad2 {
        nodes {x3 {x1p x1n} x4 {outp outn}}
        trunks {x3 8 x4 12}
        rows {x3 x4 x4 x3}
        cells {
            xgin gm_1u26 {inp inp inn inn outp x1p outn x1n}
            xgint gm_1u26 {inp x1p inn x1n outp outp outn outn}
            xdamp gm_0u96 {inp outp inn outn outp outn outn outp}
            xgfb gm_1u26 {inp outp inn outn outp x1n outn x1p}
        }
    }
}

set cap_unit [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit]
set cap_side [magic::gencell_makecell sg13g2::cap_cmim w $dummy_width l $unit]
set cap_end [magic::gencell_makecell sg13g2::cap_cmim w $unit l $dummy_width]
set cap_corner [magic::gencell_makecell sg13g2::cap_cmim w $dummy_width l $dummy_width]
set short_def [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.5 nf 1 botc 0]

set line(vcm) [lindex [lines_of vcm] 0]
set line(shorten) [lindex [lines_of shorten] 0]
set line(precharge) [lindex [lines_of precharge] 0]

foreach {name settings} $variants {
    draw_gm $name [dict get $settings rscale] [dict get $settings iscale] [dict create vbp [dict get $settings vbp] vbn [dict get $settings vbn]]
}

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

proc draw_biquad {name table} {
    global unit pitch_x stub_offset dummy_width span_y pair_pitch array_y0
    global cap_unit cap_side cap_end cap_corner short_def line gm_cell bundle

    set nodes [dict get $table nodes]
    set trunk_x [dict get $table trunks]
    set pair_nodes [dict get $table rows]
    set cells [dict get $table cells]
    set trunk_of [dict create]
    dict for {node nets} $nodes {
        lassign $nets positive negative
        dict set trunk_of $positive [expr {-[dict get $trunk_x $node]}]
        dict set trunk_of $negative [dict get $trunk_x $node]
    }

    cellname create $name
    load $name

    # units and their stubs: the left half carries p on track a and n on
    # track b, the right half is its mirror image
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
    # topmetal1 in the first channel of each node and the other half in the
    # second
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
    set short_top [expr {-$sheet_y - 6.0}]
    foreach node [dict keys $nodes] offset {2 10} {
        set y0 [expr {$short_top - $offset}]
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
    set stack_top [expr {$short_top - 14.0}]
    set cursor $stack_top
    foreach {instance def nets} $cells {
        place $def $instance 0 $cursor
        set joints [dict create]
        dict for {port net} $nets {
            set rail [dict get $gm_cell $def rails $port]
            if {[dict exists $trunk_of $net]} {
                set x [dict get $trunk_of $net]
                set y [expr {$cursor + [dict get $rail [expr {$x < 0 ? "left" : "right"}]]}]
                stack $x $y 3 6
                if {[dict exists $joints $x] && abs([dict get $joints $x] - $y) < 2.5} {
                    # not on metal3, where the rail between the two may be another net
                    set other [dict get $joints $x]
                    foreach layer {m4 m5} {
                        rect $layer [expr {$x - 0.45}] [expr {min($y, $other)}] [expr {$x + 0.45}] [expr {max($y, $other)}]
                    }
                }
                dict set joints $x $y
            } else {
                # off the axis, where a twisted first rail crosses
                set x [expr {[string index $net end] eq "p" ? -10 : 10}]
                set y [expr {$cursor + [dict get $rail [expr {$x < 0 ? "left" : "right"}]]}]
                port_label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }

        # The probed inner nets are labelled here, because signoff keeps only
        # the top cell's labels. xgin and xgfb are identical, so LVS alone
        # leaves their inner nets unnamed.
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
    puts "$name bbox [box values]"
    catch {cellname delete "(UNNAMED)"}
    writeall force
    gds write $name.gds
}

# one biquad per run: a second gds write in the same session left the rppd
# cells that the first had written with a broken pSD
draw_biquad $env(BIQUAD) [dict get $biquads $env(BIQUAD)]
quit -noprompt
