# ----------------------------------------------------------------------------
# trim_dac.tcl : layout of the 5-bit steered trim current DAC
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval trim_dac {}

# ============================================================================
# Sizes
# ============================================================================
# W is a finger. The diode and the bit units share one finger, drawn as
# two-finger pieces in one array.
#   device     model              W      L      fingers  reason
set trim_dac::sizes {
    unit       pfet_01v8_lvt      2      16     1        "32 um2 unit for monotonic steps over mismatch"
    diode      pfet_01v8_lvt      2      16     35       "unit IREF/35, step 0.33 mV at the input"
    end        pfet_01v8_lvt      2      0.35   1        "row-end dummy, shortest lvt gate"
    steer      pfet_01v8          1      0.5    1        "saturated as a cascode, low leakage"
    inv_p      pfet_01v8          0.84   0.15   1        "minimum input buffer"
    inv_n      nfet_01v8          0.42   0.15   1        "minimum NMOS"
}

# ============================================================================
# Helpers
# ============================================================================

# A via with both metals grown vertically, for the one-direction enclosure
proc trim_dac::via {layer x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2}}
    foreach metal [dict get $metals $layer] {
        rect $metal $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Met2 vertical centred on x. Every one is recorded, and one that comes
# within 0.2 um of another stops the drawing.
proc trim_dac::track {x y1 y2} {
    variable tracks
    set x1 [expr {$x - 0.16}]
    set x2 [expr {$x + 0.16}]
    foreach other $tracks {
        lassign $other a1 b1 a2 b2
        if {$x1 < $a2 + 0.2 && $a1 < $x2 + 0.2 && $y1 < $b2 + 0.2 && $b1 < $y2 + 0.2} {
            error "met2 track at x $x, y $y1 to $y2 meets the one at $other"
        }
    }
    lappend tracks [list $x1 $y1 $x2 $y2]
    rect metal2 $x1 $y1 $x2 $y2
}

# Via from a met1 strip or bus onto the track at x, centred on y
proc trim_dac::drop {x y} {
    via via1 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
}

# Via from a track onto a horizontal met1 bus; the bus gives the met1
# enclosure along its length
proc trim_dac::bus_drop {x bus} {
    lassign $bus y1 y2
    rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.05}] [expr {$x + 0.16}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# N-well tap strip under a met1 VDD line centred on y
proc trim_dac::tap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect nsc [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.25}] [expr {$x2 - 0.1}] [expr {$y + 0.25}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc trim_dac::span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# ============================================================================
# Drawing
# ============================================================================

proc trim_dac::draw {} {
    variable sizes
    variable tracks {}
    foreach {device model width length fingers reason} $sizes {
        set size($device) [list $model $width $length $fingers]
    }
    lassign $size(unit) unit_model unit_w unit_l
    lassign $size(end) end_model end_w end_l
    if {$size(diode) ne [list $unit_model $unit_w $unit_l 35] || $end_w != $unit_w} {
        error "the diode and the row ends must share the unit's model and W"
    }

    # ------------------------------------------------------------------------
    # Unit array plan
    # ------------------------------------------------------------------------
    # Rows 0 and 12 are dummy rows. Each other row holds three two-finger
    # pieces (slots L M R). Pieces in rows 1-5 and 7-11 share their drain
    # strip between both fingers; the centre row 6 turns its pieces round
    # (drains outside, VDD in the middle) to hold single fingers. Every net
    # sits on points mirrored through the centre of row 6, so every bit's
    # centroid lies on the array centre, except bit 0, a single finger half
    # a finger pitch (8.1 um) left of it. I = diode, 0-4 = TAP0-TAP4.
    # All gates run the same way; rows are only mirrored top to bottom.
    # Full-length dummy columns at the row ends would take the width past
    # 104 um, so each row ends in a short dummy gate on VDD instead, which
    # keeps the end fingers' poly and well surroundings like the inner ones.
    set plan {
        12 {D D D}
        11 {I I I}
        10 {4 I 4}
         9 {I 3 I}
         8 {4 2 4}
         7 {3 I I}
         6 {I 1 0 I 1 I}
         5 {I I 3}
         4 {4 2 4}
         3 {I 3 I}
         2 {4 I 4}
         1 {I I I}
         0 {D D D}
    }
    set net_of {I IREF 0 TAP0 1 TAP1 2 TAP2 3 TAP3 4 TAP4}

    # Finger totals against the schematic
    foreach {row kinds} $plan {
        set weight [expr {$row == 6 ? 1 : 2}]
        foreach kind $kinds {
            dict incr count $kind $weight
        }
    }
    foreach {kind total} {I 35 0 1 1 2 2 4 3 8 4 16} {
        if {[dict get $count $kind] != $total} {
            error "plan has [dict get $count $kind] fingers of $kind, the schematic $total"
        }
    }

    # ------------------------------------------------------------------------
    # Floorplan from the sizes
    # ------------------------------------------------------------------------

    set piece_width [expr {2 * ($unit_l + 0.29) + 0.65}]
    set end_width   [expr {$end_l + 0.29 + 0.65}]
    set row_width   [expr {3 * $piece_width + 2 * $end_width}]
    set width       [expr {ceil(($row_width + 0.7) * 2) / 2.0}]
    set left        [expr {($width - $row_width) / 2.0}]

    # Logic rows above the VSS rail
    set nmos_y   2.1
    set pmos_y   [expr {$nmos_y + 1.1}]
    set logic_vdd [expr {$pmos_y + 2.05}]

    # Met1 buses between the logic and the array, 0.5 um pitch
    set bus_order {OUT_B OUT_A TAP0 TAP1 TAP2 TAP3 TAP4 IREF}
    set index 0
    foreach net $bus_order {
        set low [expr {$logic_vdd + 0.6 + 0.5 * $index}]
        set bus($net) [list $low [expr {$low + 0.3}]]
        incr index
    }
    set array_vdd [expr {[lindex $bus(IREF) 1] + 0.5}]

    # Row diffusion bottoms. A pair of rows shares one gate contact line
    # (channel 0.64); strip ends of two rows face each other across 0.5,
    # which the poly end caps need. The dummy rows keep their gate lines
    # apart from their neighbours' (0.85), on the taps at the array ends.
    # Row 6 has 1.1 on both sides, below it for the middle tap.
    set diff_bottom(0) [expr {$array_vdd + 0.85}]
    set gaps {0.85 0.5 0.64 0.5 0.64 1.1 1.1 0.64 0.5 0.64 0.5 0.85}
    for {set row 1} {$row <= 12} {incr row} {
        set diff_bottom($row) [expr {$diff_bottom([expr {$row - 1}]) + $unit_w + [lindex $gaps [expr {$row - 1}]]}]
    }
    set array_top [expr {$diff_bottom(12) + $unit_w}]
    set height    [expr {ceil(($array_top + 1.35) * 2) / 2.0}]

    # Gate contact on top of the diffusion in these rows, below in the rest
    set gate_on_top {2 4 6 7 9 11 12}

    # Strip positions in a row, left to right
    set x $left
    set end_strips(left) [list [expr {$x + 0.325}] [expr {$x + 0.325 + $end_l + 0.29}]]
    set x [expr {$x + $end_width}]
    foreach slot {L M R} {
        set slot_x($slot) $x
        set strips($slot) [list [expr {$x + 0.325}] [expr {$x + 0.325 + $unit_l + 0.29}] \
                               [expr {$x + 0.325 + 2 * ($unit_l + 0.29)}]]
        set x [expr {$x + $piece_width}]
    }
    set end_x(right) $x
    set end_strips(right) [list [expr {$x + 0.325}] [expr {$x + 0.325 + $end_l + 0.29}]]
    set centre [lindex $strips(M) 1]

    # Drain tracks over the right finger of each slot
    foreach slot {L M R} {
        set middle [lindex $strips($slot) 1]
        foreach net {IREF TAP4 TAP3 TAP2} offset {0.7 1.3 1.9 2.5} {
            set column_track($slot,$net) [expr {$middle + $offset}]
        }
    }

    # Tracks of the centre row's single fingers, over their own finger
    set single_track {}
    foreach slot {L M R} {
        lassign $strips($slot) s1 s2 s3
        lappend single_track [expr {$s1 + 0.7}] [expr {$s3 - 0.7}]
    }

    # OUT_A and OUT_B up to the VDD edge over the left finger of slot M
    set out_track(OUT_A) [expr {$centre - 6.0}]
    set out_track(OUT_B) [expr {$centre - 5.0}]

    # Logic: one cell per bit, TRIM4 on the left. A switch track rises to
    # its bus through the lower buses, an array track comes down to its
    # own, so the two clash where they share x and the switch's bus is not
    # below the array's. The row moves right in 0.05 um steps until no
    # switch strip clashes.
    set bit_pitch 8.2
    set level [dict create]
    set index 0
    foreach net $bus_order {
        dict set level $net $index
        incr index
    }
    set array_x {}
    foreach t $single_track kind {I 1 0 I 1 I} {
        lappend array_x $t [dict get $level [dict get $net_of $kind]]
    }
    foreach {row kinds} $plan {
        if {$row != 6} {
            foreach slot {L M R} kind $kinds {
                if {$kind ne "D"} {
                    set net [dict get $net_of $kind]
                    lappend array_x $column_track($slot,$net) [dict get $level $net]
                }
            }
        }
    }
    lappend array_x $out_track(OUT_A) -1 $out_track(OUT_B) -1
    set logic_x [expr {$left + 3.0}]
    while {1} {
        set clear 1
        for {set bit 0} {$bit < 5 && $clear} {incr bit} {
            set x0 [expr {$logic_x + (4 - $bit) * $bit_pitch}]
            foreach offset {2.925 3.715 6.525 7.315} net [list TAP$bit OUT_A TAP$bit OUT_B] {
                set own [dict get $level $net]
                foreach {x other} $array_x {
                    if {abs($x0 + $offset - $x) < 0.6 && $own >= $other - 1} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} {
            break
        }
        set logic_x [expr {$logic_x + 0.05}]
        if {$logic_x + 5 * $bit_pitch > $left + $row_width - 3.0} {
            error "no place for the bit cells clear of the array tracks"
        }
    }

    cell_begin trim_dac

    # ------------------------------------------------------------------------
    # Rails, taps and the n-well
    # ------------------------------------------------------------------------

    rect metal1 0 0 $width 2
    rect metal1 0 [expr {$height - 2}] $width $height
    rect psd 0.5 0.55 [expr {$width - 0.5}] 1.45
    rect psc 0.8 0.83 [expr {$width - 0.8}] 1.17
    rect locali 0.6 0.75 [expr {$width - 0.6}] 1.25
    rect viali 0.8 0.83 [expr {$width - 0.8}] 1.17

    set well_left  $left
    set well_right [expr {$left + $row_width}]
    rect nwell $well_left $pmos_y $well_right $height
    tap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $logic_vdd
    tap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $array_vdd
    set middle_tap [expr {$diff_bottom(5) + $unit_w + 0.55}]
    tap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $middle_tap
    tap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] [expr {$array_top + 0.9}]

    # Logic VDD joined to the array at both ends on met2
    foreach x [list [expr {$left + 0.6}] [expr {$left + $row_width - 0.6}]] {
        track $x [expr {$logic_vdd - 0.3}] [expr {$array_vdd + 0.3}]
        drop $x $logic_vdd
        drop $x $array_vdd
    }

    # ------------------------------------------------------------------------
    # Unit array
    # ------------------------------------------------------------------------

    foreach {row kinds} $plan {
        set top [expr {$row in $gate_on_top}]
        set contacts [expr {$top ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set bottom [expr {$top ? 0.31 : 0.5}]
        set y [expr {$diff_bottom($row) - $bottom}]
        set d1 $diff_bottom($row)
        set d2 [expr {$d1 + $unit_w}]
        set middle_y [expr {($d1 + $d2) / 2.0}]
        set pad [expr {$top ? $d2 + 0.235 : $d1 - 0.405}]

        device $end_model E${row}L $left $y [list w $end_w l $end_l nf 1 guard 0 {*}$contacts viagate 0]
        device $end_model E${row}R $end_x(right) $y [list w $end_w l $end_l nf 1 guard 0 {*}$contacts viagate 0]
        foreach slot {L M R} {
            device $unit_model U${row}$slot $slot_x($slot) $y \
                [list w $unit_w l $unit_l nf 2 guard 0 {*}$contacts viagate 0]
        }

        # Gate line across the row, on li over the strip gaps. The dummy
        # rows' lines run onto the taps. Row-end dummies elsewhere stay off
        # the line, their gates on their own VDD strips, so that the
        # extraction finds every dummy shorted.
        set gate_pad($row) $pad
        set line_right [expr {$left + $row_width - 0.47}]
        if {$row == 0} {
            rect locali [expr {$left + 0.47}] [expr {$array_vdd + 0.2}] $line_right [expr {$pad + 0.17}]
        } elseif {$row == 12} {
            rect locali [expr {$left + 0.47}] $pad $line_right [expr {$array_top + 0.75}]
        } else {
            rect locali [expr {$slot_x(L) + 0.47}] $pad [expr {$end_x(right) - 0.47}] [expr {$pad + 0.17}]
            foreach x [list [expr {$left + 0.645}] [expr {$end_x(right) + 0.645}]] {
                rect locali [expr {$x - 0.175}] [expr {$pad - 0.02}] [expr {$x + 0.175}] [expr {$pad + 0.19}]
                rect viali [expr {$x - 0.085}] $pad [expr {$x + 0.085}] [expr {$pad + 0.17}]
            }
        }

        if {$row == 6} {
            # Middle strips on VDD, down to the middle tap
            foreach slot {L M R} {
                set s [lindex $strips($slot) 1]
                rect metal1 [expr {$s - 0.115}] [expr {$middle_tap - 0.2}] [expr {$s + 0.115}] $d1
            }
            set index 0
            foreach slot {L M R} {
                lassign $strips($slot) s1 s2 s3
                foreach s [list $s1 $s3] {
                    set kind [lindex $kinds $index]
                    set net [dict get $net_of $kind]
                    set t [lindex $single_track $index]
                    lassign [span [list $s $t]] x1 x2
                    rect metal1 [expr {$x1 - 0.16}] [expr {$middle_y - 0.25}] [expr {$x2 + 0.16}] [expr {$middle_y + 0.25}]
                    drop $t $middle_y
                    lappend track_y($t) $middle_y
                    set track_net($t) $net
                    incr index
                }
            }
            continue
        }

        # Middle strips of the dummy rows straight onto the tap or rail
        if {$row == 0 || $row == 12} {
            foreach slot {L M R} {
                set s [lindex $strips($slot) 1]
                if {$row == 0} {
                    rect metal1 [expr {$s - 0.115}] [expr {$array_vdd - 0.2}] [expr {$s + 0.115}] $d1
                } else {
                    rect metal1 [expr {$s - 0.115}] $d2 [expr {$s + 0.115}] [expr {$height - 1}]
                }
            }
            continue
        }

        # Drain stubs over the right finger to the slot's track
        foreach slot {L M R} kind $kinds {
            set net [dict get $net_of $kind]
            set s [lindex $strips($slot) 1]
            set t $column_track($slot,$net)
            rect metal1 [expr {$s - 0.115}] [expr {$middle_y - 0.25}] [expr {$t + 0.16}] [expr {$middle_y + 0.25}]
            drop $t $middle_y
            lappend track_y($t) $middle_y
            set track_net($t) $net
        }
    }

    # ------------------------------------------------------------------------
    # VDD columns
    # ------------------------------------------------------------------------
    # The row-end dummies run full height. The slot edge strips are drains
    # in row 6, so those columns break there: the upper part hangs from the
    # rail, the lower part stands on the middle tap.

    set vdd_bottom [expr {$array_vdd - 0.2}]
    set vdd_top    [expr {$height - 1}]
    foreach side {left right} {
        lassign $end_strips($side) s1 s2
        rect metal1 [expr {$s1 - 0.115}] $vdd_bottom [expr {$s2 + 0.115}] $vdd_top
    }
    set edge_columns [list \
        [list [lindex $strips(L) 0] [lindex $strips(L) 0]] \
        [list [lindex $strips(L) 2] [lindex $strips(M) 0]] \
        [list [lindex $strips(M) 2] [lindex $strips(R) 0]] \
        [list [lindex $strips(R) 2] [lindex $strips(R) 2]]]
    foreach column $edge_columns {
        lassign $column s1 s2
        rect metal1 [expr {$s1 - 0.115}] $vdd_bottom [expr {$s2 + 0.115}] [expr {$middle_tap + 0.2}]
        rect metal1 [expr {$s1 - 0.115}] $diff_bottom(7) [expr {$s2 + 0.115}] $vdd_top
    }

    # ------------------------------------------------------------------------
    # Gate lines onto the IREF track of slot M
    # ------------------------------------------------------------------------

    set gate_track $column_track(M,IREF)
    foreach row {1 2 4 6 7 9 11} {
        set pad $gate_pad($row)
        set x $gate_track
        rect locali [expr {$x - 0.2}] [expr {$pad - 0.02}] [expr {$x + 0.2}] [expr {$pad + 0.19}]
        rect viali [expr {$x - 0.1}] $pad [expr {$x + 0.1}] [expr {$pad + 0.17}]
        rect metal1 [expr {$x - 0.2}] [expr {$pad - 0.15}] [expr {$x + 0.2}] [expr {$pad + 0.32}]
        drop $x [expr {$pad + 0.085}]
        lappend track_y($x) [expr {$pad + 0.085}]
    }

    # ------------------------------------------------------------------------
    # Array tracks down to their buses
    # ------------------------------------------------------------------------

    foreach t [lsort -real [array names track_net]] {
        set net $track_net($t)
        lassign $bus($net) b1 b2
        set high [expr {[lindex [lsort -real $track_y($t)] end] + 0.2}]
        if {$t == $gate_track} {
            set high $height
        }
        track $t $b1 $high
        bus_drop $t $bus($net)
        lappend bus_x($net) $t
    }

    # ------------------------------------------------------------------------
    # Bit cells: inverter pair and steering pair
    # ------------------------------------------------------------------------
    # Inverters are an NMOS under a PMOS with their gates joined on li
    # between the rows. From the left: TRIM input, first inverter, OUT_A
    # switch, second inverter, OUT_B switch.

    lassign $size(inv_p) p_model p_w p_l
    lassign $size(inv_n) n_model n_w n_l
    lassign $size(steer) s_model s_w s_l
    set band [list [expr {$nmos_y + 0.85}] [expr {$nmos_y + 1.27}]]
    lassign $band band1 band2
    set band_y [expr {($band1 + $band2) / 2.0}]

    for {set bit 0} {$bit < 5} {incr bit} {
        set x0 [expr {$logic_x + (4 - $bit) * $bit_pitch}]
        set input_x [expr {$x0 + 0.4}]
        set first [expr {$x0 + 1.5}]
        set steer_a [expr {$x0 + 2.6}]
        set second [expr {$x0 + 5.2}]
        set steer_b [expr {$x0 + 6.2}]

        # Inverters; gate is the centre x, strips at gate -+ 0.22
        foreach gate [list $first $second] name {1 2} {
            device $n_model N${bit}_$name [expr {$gate - 0.365}] $nmos_y \
                [list w $n_w l $n_l nf 1 guard 0 topc 1 botc 0 viagate 0]
            device $p_model P${bit}_$name [expr {$gate - 0.545}] $pmos_y \
                [list w $p_w l $p_l nf 1 guard 0 topc 0 botc 1 viagate 0]
            set source [expr {$gate - 0.22}]
            set drain [expr {$gate + 0.22}]

            # Sources to the rails, drains joined
            rect metal1 [expr {$source - 0.115}] 1.9 [expr {$source + 0.115}] [expr {$nmos_y + 0.55}]
            rect metal1 [expr {$source - 0.115}] [expr {$pmos_y + 0.5}] [expr {$source + 0.115}] $logic_vdd
            rect metal1 [expr {$drain - 0.115}] [expr {$nmos_y + 0.13}] [expr {$drain + 0.115}] [expr {$pmos_y + 0.5 + $p_w}]
            rect metal1 [expr {$drain - 0.16}] [expr {$band1 - 0.05}] [expr {$drain + 0.16}] [expr {$band2 + 0.05}]
            rect via1 [expr {$drain - 0.16}] $band1 [expr {$drain + 0.16}] $band2
            set output($name) [expr {$drain - 0.16}]

            # Gate pads joined on poly and li, and out past the source strip
            rect poly [expr {$gate - 0.165}] [expr {$nmos_y + 0.9}] [expr {$gate + 0.165}] [expr {$pmos_y + 0.2}]
            rect locali [expr {$gate - 0.165}] [expr {$nmos_y + 0.74}] [expr {$gate + 0.165}] [expr {$pmos_y + 0.265}]
            set via_x [expr {$gate - 0.75}]
            rect locali [expr {$via_x - 0.2}] [expr {$band_y - 0.14}] [expr {$gate + 0.165}] [expr {$band_y + 0.14}]
            rect viali [expr {$via_x - 0.085}] [expr {$band_y - 0.085}] [expr {$via_x + 0.085}] [expr {$band_y + 0.085}]
            rect metal1 [expr {$via_x - 0.2}] [expr {$band1 - 0.05}] [expr {$via_x + 0.2}] [expr {$band2 + 0.05}]
            rect via1 [expr {$via_x - 0.16}] $band1 [expr {$via_x + 0.16}] $band2
            set input($name) [expr {$via_x + 0.16}]
        }

        # Steering switches, gate pads below the diffusion
        foreach x [list $steer_a $steer_b] name {A B} {
            device $s_model S${bit}$name $x $pmos_y \
                [list w $s_w l $s_l nf 1 guard 0 topc 0 botc 1 viagate 0]
            set gate [expr {$x + 0.72}]
            rect viali [expr {$gate - 0.085}] [expr {$pmos_y + 0.095}] [expr {$gate + 0.085}] [expr {$pmos_y + 0.265}]
            rect metal1 [expr {$gate - 0.2}] [expr {$band1 - 0.05}] [expr {$gate + 0.2}] [expr {$pmos_y + 0.32}]
            rect via1 [expr {$gate - 0.16}] $band1 [expr {$gate + 0.16}] $band2
            set gate_x($name) $gate

            # Source up to TAPk, drain up to OUT_A or OUT_B
            foreach strip [list [expr {$x + 0.325}] [expr {$x + 1.115}]] net [list TAP$bit OUT_$name] {
                set mid [expr {$pmos_y + 0.5 + $s_w / 2.0}]
                rect metal1 [expr {$strip - 0.16}] [expr {$mid - 0.25}] [expr {$strip + 0.16}] [expr {$mid + 0.25}]
                drop $strip $mid
                lassign $bus($net) b1 b2
                track $strip [expr {$mid - 0.2}] $b2
                bus_drop $strip $bus($net)
                lappend bus_x($net) $strip
            }
        }

        # TRIMk_N to the OUT_A switch and the second inverter, TRIMk_BUF
        # to the OUT_B switch
        rect metal2 $output(1) [expr {$band1 - 0.05}] $input(2) [expr {$band2 + 0.05}]
        rect metal2 $output(2) [expr {$band1 - 0.05}] [expr {$gate_x(B) + 0.16}] [expr {$band2 + 0.05}]

        # TRIMk from the VSS edge
        set pin_x [expr {$first - 0.75}]
        track $pin_x 0 [expr {$band2 + 0.05}]
        set trim_pin($bit) $pin_x
    }

    # ------------------------------------------------------------------------
    # Buses and the OUT tracks
    # ------------------------------------------------------------------------

    foreach net {OUT_A OUT_B} {
        set t $out_track($net)
        lassign $bus($net) b1 b2
        track $t $b1 $height
        bus_drop $t $bus($net)
        lappend bus_x($net) $t
    }
    foreach net $bus_order {
        lassign [span $bus_x($net)] x1 x2
        lassign $bus($net) b1 b2
        rect metal1 [expr {$x1 - 0.3}] $b1 [expr {$x2 + 0.3}] $b2
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    set ports [list \
        VDD   metal1 [list 0 [expr {$height - 2}] $width $height] \
        VSS   metal1 [list 0 0 $width 2] \
        IREF  metal2 [list [expr {$gate_track - 0.3}] [expr {$height - 1.2}] [expr {$gate_track + 0.3}] $height]]
    foreach bit {4 3 2 1 0} {
        set x $trim_pin($bit)
        lappend ports TRIM$bit metal2 [list [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.2]
    }
    foreach net {OUT_A OUT_B} {
        set x $out_track($net)
        lappend ports $net metal2 [list [expr {$x - 0.3}] [expr {$height - 1.2}] [expr {$x + 0.3}] $height]
    }
    pins $ports

    cell_size trim_dac $width $height
    cell_end trim_dac
}

trim_dac::draw
