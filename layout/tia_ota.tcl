# ----------------------------------------------------------------------------
# tia_ota.tcl : layout of the two-stage Miller OTA
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval tia_ota {}

# ============================================================================
# Sizes
# ============================================================================
# W and fingers are per copy. MB, MT and M6 share one unit, so their W, L and
# fingers must stay equal. The pair and the loads are drawn as two pieces
# each, so their fingers must be even. The pair's fingers must stay under
# about 10 um, so that every diffusion lies within 15 um of the ring (LU.3).
#   device  model              W      L      fingers  copies  reason
set tia_ota::sizes {
    MB      pfet_01v8_lvt      80     4      4        1       "unit diode, 10 uA"
    MT      pfet_01v8_lvt      80     4      4        4       "tail, 40 uA from 4 units"
    M6      pfet_01v8_lvt      80     4      4        20      "second stage, 200 uA from 20 units"
    M1      pfet_01v8          200    0.5    20       1       "pair, regular Vt in its own well on TAIL"
    M2      pfet_01v8          200    0.5    20       1       "matched to M1"
    M3      nfet_01v8_lvt      17     6      2        1       "load diode, 102 um2"
    M4      nfet_01v8_lvt      17     6      2        1       "matched to M3"
    M5      nfet_01v8          200    0.5    20       1       "gm2 for 60 dB at OUT 1.40 V, light TRIM_B"
    RZ      res_high_po_1p41   1.41   24     1        1       "LHP zero near 1.8 times the crossover"
    CC      cap_mim_m3_1       24.5   24.5   1        1       "1.2 pF Miller capacitor"
}

# ============================================================================
# Helpers
# ============================================================================

# Places one generated MOSFET with its gate contacts on one side and returns
# its strip centres, diffusion span and gate-pad span in um. drain_metal is
# the generator's metal1 cover of the odd strips (its viasrc), "+5" for a
# short piece at the lower end.
proc tia_ota::mos {model name x y width length fingers side {drain_metal 100}} {
    set pmos [string match p* $model]
    set pitch [expr {$length + 0.29}]
    if {$side eq "top"} {
        set contacts {topc 1 botc 0}
        set bottom [expr {$pmos ? 0.31 : 0.13}]
    } else {
        set contacts {topc 0 botc 1}
        set bottom [expr {$pmos ? 0.5 : 0.44}]
    }
    device $model $name $x $y [list w $width l $length nf $fingers guard 0 {*}$contacts viasrc $drain_metal]
    set strip0 [expr {$x + ($pmos ? 0.325 : 0.145)}]
    set poly0 [expr {$x + ($pmos ? 0.47 : 0.29)}]
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [expr {$strip0 + $j * $pitch}]
    }
    set diff1 [expr {$y + $bottom}]
    set diff2 [expr {$diff1 + $width}]
    if {$side eq "top"} {
        set pad1 [expr {$diff2 + ($pmos ? 0.205 : 0.16)}]
    } else {
        set pad1 [expr {$y + ($pmos ? 0.065 : 0.05)}]
    }
    return [dict create strips $strips diff [list $diff1 $diff2] \
        pad [list $pad1 [expr {$pad1 + 0.23}]] \
        poly [list [expr {$poly0 + 0.02}] [expr {$poly0 + ($fingers - 1) * $pitch + $length - 0.02}]] \
        width [expr {$fingers * $pitch + ($pmos ? 0.65 : 0.29)}]]
}

# Generated MOSFET width for a finger count
proc tia_ota::mos_width {model length fingers} {
    return [expr {$fingers * ($length + 0.29) + ([string match p* $model] ? 0.65 : 0.29)}]
}

# A via with both metals grown vertically, for the one-direction enclosure
proc tia_ota::via {layer x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} viali {locali metal1}}
    foreach metal [dict get $metals $layer] {
        rect $metal $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Via on a vertical strip at a horizontal bus
proc tia_ota::strip_via {x bus} {
    lassign $bus y1 y2
    via via1 [expr {$x - 0.16}] [expr {$y1 + 0.1}] [expr {$x + 0.16}] [expr {$y2 - 0.1}]
}

# Via from met1 to met2 across x1 x2 inside a horizontal track
proc tia_ota::cross {x1 x2 track} {
    lassign $track y1 y2
    via via1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
}

proc tia_ota::span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# ============================================================================
# Drawing
# ============================================================================

proc tia_ota::draw {} {
    variable sizes
    foreach {device model width length fingers copies reason} $sizes {
        set size($device) [list $model $width $length $fingers $copies]
    }

    # ------------------------------------------------------------------------
    # Floorplan from the sizes
    # ------------------------------------------------------------------------
    # Bottom tier: M5, RZ, the met2 verticals and the loads. Middle tier: CC
    # and the pair. Top: the PMOS unit array. Every position below follows
    # from the size table.

    # Spines of the PMOS array on met1, on its left, with a VDD screen
    # between TAIL and IB
    set out_x      {1.0 2.0}
    set tail_x     {3.0 4.0}
    set ib_x       {5.0 6.0}
    set screen_x   {4.3 4.7}

    lassign $size(M5) model width length fingers
    set m5_x 4.0
    set m5_finger [expr {double($width) / $fingers}]
    set m5_right [expr {$m5_x + [mos_width $model $length $fingers]}]
    set m5_top [expr {2.9 + 0.13 + $m5_finger + 1.2}]

    lassign $size(RZ) model width length
    set rz_left [expr {$m5_right + 1.9}]
    set rz_x [expr {$rz_left + 1.27}]
    set rz_top [expr {1.6 - 0.265 + $length + 5.82}]

    lassign $size(CC) model cc_width cc_length
    set cc_right [expr {3.0 + $cc_width + 1.86}]

    # Met2 verticals between RZ and the loads
    set zero_left  [expr {max($rz_x + 2.03, $cc_right + 0.6)}]
    set zero_x     [list $zero_left [expr {$zero_left + 0.4}]]
    set trim_b_x   [list [expr {$zero_left + 1.3}] [expr {$zero_left + 1.9}]]
    set inp_x      [list [expr {$zero_left + 2.7}] [expr {$zero_left + 3.3}]]
    set trim_a_x   [list [expr {$zero_left + 4.1}] [expr {$zero_left + 4.7}]]

    lassign $size(M3) model width length fingers
    set load_fingers [expr {$fingers / 2}]
    set load_finger [expr {double($width) / 2 / $load_fingers}]
    set load_step [expr {[mos_width $model $length $load_fingers] + 0.6}]
    set load_x [expr {$zero_left + 5.7}]
    set load_right [expr {$load_x + 6 * $load_step - 0.6}]
    set load_top [expr {2.9 + 0.13 + $load_finger + 1.2}]

    # Channel tracks above the bottom tier, on met1
    set tier_top [expr {max($rz_top, $m5_top, $load_top)}]
    set low_track  [list [expr {$tier_top + 0.85}] [expr {$tier_top + 1.45}]]
    set high_track [list [expr {$tier_top + 2.05}] [expr {$tier_top + 2.65}]]
    set middle_y   [expr {$tier_top + 3.85}]

    # Pair, rows of two pieces between dummies inside the ring
    lassign $size(M1) model width length fingers
    set pair_fingers [expr {$fingers / 2}]
    set pair_finger [expr {double($width) / $fingers}]
    set piece_width [mos_width $model $length $pair_fingers]
    set dummy_width [mos_width $model $length 1]
    set lower_y [expr {$middle_y + 1.135}]
    set upper_y [expr {$lower_y + 0.5 + $pair_finger + 1.5 - 0.31}]
    set dummy_left [expr {[lindex $inp_x 1] + 0.6}]
    set left_x [expr {$dummy_left + $dummy_width + 0.6}]
    set gap_x [expr {$left_x + $piece_width}]
    set right_x [expr {$gap_x + 2.4}]
    set dummy_right [expr {$right_x + $piece_width + 0.6}]
    set inn_x [list [expr {$dummy_right + $dummy_width + 0.6}] [expr {$dummy_right + $dummy_width + 1.2}]]
    set gate_top [expr {$upper_y + 0.31 + $pair_finger + 0.205 + 0.41}]
    set inn_track [list [expr {$gate_top + 0.45}] [expr {$gate_top + 0.95}]]
    set inp_track [list [expr {$gate_top + 1.35}] [expr {$gate_top + 1.85}]]
    set ring [list [expr {[lindex $zero_x 1] + 0.7}] $middle_y \
                  [expr {[lindex $inn_x 1] + 1.2}] [expr {$gate_top + 2.95}]]

    # Tracks above the middle tier, on met2
    set cc_top [expr {$middle_y + $cc_length + 0.4}]
    set zero_track [list [expr {$cc_top + 2.0}] [expr {$cc_top + 2.6}]]
    set tail_low [expr {max([lindex $zero_track 1], [lindex $ring 3]) + 1.5}]
    set tail_track [list $tail_low [expr {$tail_low + 0.8}]]

    # PMOS unit array
    lassign $size(MB) model width length fingers
    set units [expr {1 + [lindex $size(MT) 4] + [lindex $size(M6) 4]}]
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    set unit_finger [expr {double($width) / $fingers}]
    set unit_width [mos_width $model $length $fingers]
    set end_fingers 1
    set end_width [mos_width $model $length $end_fingers]
    set row_channel 2.0
    set row_pitch [expr {$unit_finger + 2.6 + $row_channel}]
    set array_y [expr {[lindex $tail_track 1] + 3.2}]
    set first_x [expr {7.0 + $end_width + 0.6}]
    set end_right [expr {$first_x + $columns * ($unit_width + 0.6)}]
    set vdd_x [list [expr {$end_right + $end_width + 0.9}] [expr {$end_right + $end_width + 2.4}]]

    # Outline rounded up to 0.5 um for the core floorplan
    set cell_width [expr {max([lindex $vdd_x 1] + 1.5, [lindex $ring 2] + 2.0, $load_right + 1.0)}]
    set cell_width [expr {ceil($cell_width * 2 - 1e-6) / 2.0}]
    set cell_height [expr {ceil(($array_y + $rows * $row_pitch + 2.5) * 2 - 1e-6) / 2.0}]

    # Matched devices are drawn from one entry, so their entries must agree
    foreach {first second} {M1 M2 M3 M4 MB MT MB M6} {
        if {[lrange $size($first) 0 3] ne [lrange $size($second) 0 3]} {
            error "$second must have the model, W, L and fingers of $first"
        }
    }

    # Each finger must hold the buses that cross it
    foreach {name finger least} [list M5 $m5_finger 1.6 M3 $load_finger 3.0 \
                                     M1 $pair_finger 4.1] {
        if {$finger < $least} {
            error "$name fingers of $finger um are narrower than the $least um its buses need"
        }
    }

    cell_begin tia_ota

    # ------------------------------------------------------------------------
    # Rails and substrate tie
    # ------------------------------------------------------------------------

    rect metal1 0 0 $cell_width 2
    rect metal1 0 [expr {$cell_height - 2}] $cell_width $cell_height
    foreach {x1 x2} [list 0.5 [expr {$rz_x - 1.97}] [expr {$rz_x + 1.93}] [expr {$cell_width - 0.5}]] {
        rect psd $x1 0.55 $x2 1.45
        rect psc [expr {$x1 + 0.3}] 0.83 [expr {$x2 - 0.3}] 1.17
        rect locali [expr {$x1 + 0.1}] 0.75 [expr {$x2 - 0.1}] 1.25
        rect viali [expr {$x1 + 0.3}] 0.83 [expr {$x2 - 0.3}] 1.17
    }

    # ------------------------------------------------------------------------
    # M5, second stage
    # ------------------------------------------------------------------------

    lassign $size(M5) model width length fingers
    set m5 [mos $model M5 $m5_x 2.9 $m5_finger $length $fingers top]
    lassign [dict get $m5 diff] d1 d2
    set out_bus [list [expr {$d1 + $m5_finger / 2 - 0.5}] [expr {$d1 + $m5_finger / 2 + 0.5}]]
    set index 0
    foreach x [dict get $m5 strips] {
        if {$index % 2 == 0} {
            rect metal1 [expr {$x - 0.115}] 1.5 [expr {$x + 0.115}] [expr {$d1 + 0.1}]
        } else {
            strip_via $x $out_bus
        }
        incr index
    }
    lassign $out_bus y1 y2
    rect metal2 [lindex $out_x 0] $y1 [lindex [dict get $m5 strips] end-1] $y2
    set out_pin [list [lindex $out_x 0] 0 [lindex $out_x 1] $y2]
    cross [expr {[lindex $out_x 0] + 0.1}] [expr {[lindex $out_x 1] - 0.1}] $out_bus
    lassign [dict get $m5 pad] p1 p2
    lassign [dict get $m5 poly] x1 x2
    rect metal1 $x1 $p1 $x2 [expr {$p2 + 0.18}]
    set m5_gate [expr {$m5_right - 1.6}]
    via via1 $m5_gate [expr {$p1 + 0.04}] [expr {$m5_gate + 0.4}] [expr {$p2 + 0.14}]
    rect metal2 $m5_gate $p1 [expr {$m5_gate + 0.4}] [lindex $low_track 1]
    cross $m5_gate [expr {$m5_gate + 0.4}] $low_track

    # Substrate tap above M5 for latch-up spacing, on li down to the rail
    set tap_y [expr {$d2 + 0.7}]
    rect psd [expr {$m5_x + 0.2}] $tap_y [expr {$m5_right - 0.2}] [expr {$tap_y + 0.3}]
    rect psc [expr {$m5_x + 0.4}] $tap_y [expr {$m5_right - 0.4}] [expr {$tap_y + 0.3}]
    rect locali 3.0 [expr {$tap_y - 0.05}] [expr {$m5_right - 0.2}] [expr {$tap_y + 0.35}]
    rect locali 3.0 0.75 3.4 [expr {$tap_y + 0.35}]

    # ------------------------------------------------------------------------
    # RZ, nulling resistor, ring in the VSS rail, TRIM_B at the upper end
    # ------------------------------------------------------------------------

    lassign $size(RZ) model width length
    device $model RZ $rz_left 1.6 [list w $width l $length guard 1]
    rect locali [expr {$rz_x - 1.355}] 1.45 [expr {$rz_x + 1.355}] 1.75
    rect viali [expr {$rz_x - 1.0}] 1.515 [expr {$rz_x + 1.0}] 1.685
    set pad_low [expr {1.6 + 0.595}]
    set pad_high [expr {1.6 + 0.595 + $length + 2.0}]
    rect metal1 [expr {$rz_x - 0.45}] [expr {$pad_high + 0.2}] [expr {$rz_x + 0.45}] [lindex $low_track 1]
    via via1 [expr {$rz_x - 0.45}] [expr {$pad_low + 0.4}] [expr {$rz_x + 0.45}] [expr {$pad_low + 1.0}]
    rect metal2 [expr {$rz_x - 0.45}] [expr {$pad_low + 0.35}] [lindex $zero_x 1] [expr {$pad_low + 1.05}]
    rect metal2 [lindex $zero_x 0] [expr {$pad_low + 0.35}] [lindex $zero_x 1] [lindex $zero_track 1]

    # ------------------------------------------------------------------------
    # M3 and M4, load pair, ABBA with a dummy at each end
    # ------------------------------------------------------------------------

    lassign $size(M3) model width length fingers
    set load_y 2.9
    set load_diff [expr {$load_y + 0.13}]
    set trim_a_bus [list [expr {$load_diff + 0.4}] [expr {$load_diff + 1.2}]]
    set trim_b_bus [list [expr {$load_diff + $load_finger - 1.2}] [expr {$load_diff + $load_finger - 0.4}]]
    set index 0
    foreach kind {D M3 M4 M4 M3 D} {
        set x [expr {$load_x + $index * $load_step}]
        if {$kind eq "D"} {
            set load [mos $model LD$index $x [expr {$load_y - 0.31}] $load_finger $length $load_fingers bottom]
            lassign [dict get $load strips] s1
            rect metal1 [expr {$s1 - 0.115}] 1.5 [expr {[lindex [dict get $load strips] end] + 0.115}] [expr {[lindex [dict get $load diff] 0] + 0.1}]
        } else {
            set load [mos $model L$kind$index $x $load_y $load_finger $length $load_fingers top]
            set strip_index 0
            foreach xs [dict get $load strips] {
                if {$strip_index % 2 == 0} {
                    rect metal1 [expr {$xs - 0.115}] 1.5 [expr {$xs + 0.115}] [expr {[lindex [dict get $load diff] 0] + 0.1}]
                } else {
                    strip_via $xs [expr {$kind eq "M3" ? $trim_a_bus : $trim_b_bus}]
                    lappend drains($kind) $xs
                }
                incr strip_index
            }
            lassign [dict get $load pad] p1 p2
            lappend gate_span {*}[dict get $load poly]
        }
        incr index
    }

    # Shared gate on TRIM_A, drain buses
    lassign [span $gate_span] x1 x2
    rect metal1 [lindex $trim_a_x 0] $p1 $x2 [expr {$p2 + 0.18}]
    via via1 [lindex $trim_a_x 0] [expr {$p1 + 0.04}] [lindex $trim_a_x 1] [expr {$p2 + 0.14}]
    lassign [span $drains(M3)] x1 x2
    rect metal2 [lindex $trim_a_x 0] [lindex $trim_a_bus 0] [expr {$x2 + 0.16}] [lindex $trim_a_bus 1]
    lassign [span $drains(M4)] x1 x2
    set load_trim_b [expr {$x1 - 0.2}]
    rect metal2 $load_trim_b [lindex $trim_b_bus 0] [expr {$x2 + 0.16}] [lindex $trim_b_bus 1]
    rect metal2 $load_trim_b [lindex $trim_b_bus 0] [expr {$load_trim_b + 0.4}] [lindex $low_track 1]
    cross $load_trim_b [expr {$load_trim_b + 0.4}] $low_track

    # Substrate tap above the loads, tied through the dummies' strips
    set tap_y [expr {$load_diff + $load_finger + 0.7}]
    rect psd [expr {$load_x + 0.2}] $tap_y [expr {$load_right - 0.2}] [expr {$tap_y + 0.3}]
    rect psc [expr {$load_x + 0.4}] $tap_y [expr {$load_right - 0.4}] [expr {$tap_y + 0.3}]
    rect locali [expr {$load_x + 0.06}] [expr {$tap_y - 0.05}] [expr {$load_right - 0.06}] [expr {$tap_y + 0.35}]
    foreach x [list [expr {$load_x + 0.145}] [expr {$load_right - 0.145}]] {
        rect locali [expr {$x - 0.085}] [expr {$load_diff + $load_finger - 0.1}] [expr {$x + 0.085}] $tap_y
    }

    # TRIM_A and TRIM_B down to their ports
    rect metal2 [lindex $trim_a_x 0] 0 [lindex $trim_a_x 1] [lindex $high_track 1]
    cross [lindex $trim_a_x 0] [lindex $trim_a_x 1] $high_track
    rect metal2 [lindex $trim_b_x 0] 0 [lindex $trim_b_x 1] [lindex $low_track 1]
    cross [lindex $trim_b_x 0] [lindex $trim_b_x 1] $low_track

    # ------------------------------------------------------------------------
    # M1 and M2, input pair, cross-quad in its own n-well on TAIL
    # ------------------------------------------------------------------------
    # Upper row A B with gates above it, lower row B A mirrored with gates
    # below it. A is M1 on INN and TRIM_A, B is M2 on INP and TRIM_B.

    lassign $size(M1) model width length fingers
    set finger_width $pair_finger
    set piece_fingers $pair_fingers
    set tail_jumper [list [expr {$gap_x + 0.26}] [expr {$gap_x + 0.62}]]
    set trim_a_jumper [list [expr {$gap_x + 0.96}] [expr {$gap_x + 1.32}]]
    set trim_b_jumper [list [expr {$gap_x + 1.66}] [expr {$gap_x + 2.02}]]

    # Row buses over the fingers, TAIL innermost in the lower row
    set lower_diff [expr {$lower_y + 0.5}]
    set upper_diff [expr {$upper_y + 0.31}]
    set bus(lower,TRIM_A) [list [expr {$lower_diff + 0.35}] [expr {$lower_diff + 0.95}]]
    set bus(lower,TRIM_B) [list [expr {$lower_diff + 1.75}] [expr {$lower_diff + 2.35}]]
    set bus(lower,TAIL)   [list [expr {$lower_diff + $finger_width - 0.95}] [expr {$lower_diff + $finger_width - 0.35}]]
    set bus(upper,TAIL)   [list [expr {$upper_diff + 0.35}] [expr {$upper_diff + 0.95}]]
    set bus(upper,TRIM_A) [list [expr {$upper_diff + 1.75}] [expr {$upper_diff + 2.35}]]
    set bus(upper,TRIM_B) [list [expr {$upper_diff + 3.15}] [expr {$upper_diff + 3.75}]]

    foreach {row piece_x kind} [list upper $left_x A upper $right_x B lower $left_x B lower $right_x A] {
        set side [expr {$row eq "upper" ? "top" : "bottom"}]
        set y [expr {$row eq "upper" ? $upper_y : $lower_y}]
        set name [expr {$kind eq "A" ? "M1" : "M2"}]
        set piece [mos $model $name$row $piece_x $y $finger_width $length $piece_fingers $side]
        set drain [expr {$kind eq "A" ? "TRIM_A" : "TRIM_B"}]
        set strip_index 0
        foreach xs [dict get $piece strips] {
            if {$strip_index % 2 == 0} {
                strip_via $xs $bus($row,TAIL)
            } else {
                strip_via $xs $bus($row,$drain)
                lappend bus_span($row,$drain) $xs
            }
            incr strip_index
        }
        set gate($row,$kind) [concat [dict get $piece poly] [dict get $piece pad]]
    }

    # Row-end dummies, gates on the side facing the other row. They are tied
    # to TAIL and not to VDD, because VDD on their p+ would forward-bias it
    # to the well.
    foreach row {upper lower} {
        set side [expr {$row eq "upper" ? "bottom" : "top"}]
        set y [expr {$row eq "upper" ? $upper_y - 0.19 : $lower_y + 0.19}]
        foreach x [list $dummy_left $dummy_right] {
            set dummy [mos $model PD$row[expr {int($x)}] $x $y $finger_width $length 1 $side]
            lassign [dict get $dummy strips] s1 s2
            lassign [dict get $dummy pad] p1 p2
            lassign [dict get $dummy diff] d1 d2
            if {$row eq "upper"} {
                rect metal1 [expr {$s1 - 0.115}] $p1 [expr {$s2 + 0.115}] [expr {$d1 + 0.1}]
            } else {
                rect metal1 [expr {$s1 - 0.115}] [expr {$d2 - 0.1}] [expr {$s2 + 0.115}] $p2
            }
            strip_via $s1 $bus($row,TAIL)
            strip_via $s2 $bus($row,TAIL)
        }
    }

    # Buses and jumpers
    foreach row {upper lower} {
        lassign $bus($row,TAIL) y1 y2
        rect metal2 [expr {$dummy_left + 0.1}] $y1 [expr {$dummy_right + $dummy_width - 0.1}] $y2
        cross {*}$tail_jumper $bus($row,TAIL)
        foreach net {TRIM_A TRIM_B} {
            set jumper [expr {$net eq "TRIM_A" ? $trim_a_jumper : $trim_b_jumper}]
            lassign [span [concat $bus_span($row,$net) $jumper]] x1 x2
            lassign $bus($row,$net) y1 y2
            rect metal2 [expr {$x1 - 0.16}] $y1 [expr {$x2 + 0.16}] $y2
            cross {*}$jumper $bus($row,$net)
        }
    }
    rect metal1 [lindex $tail_jumper 0] [lindex $bus(lower,TAIL) 0] [lindex $tail_jumper 1] [lindex $tail_track 1]
    rect metal1 [lindex $trim_a_jumper 0] [lindex $bus(lower,TRIM_A) 0] [lindex $trim_a_jumper 1] [lindex $bus(upper,TRIM_A) 1]
    rect metal1 [lindex $trim_b_jumper 0] [lindex $bus(lower,TRIM_B) 0] [lindex $trim_b_jumper 1] [lindex $bus(upper,TRIM_B) 1]

    # Gates: INN over the upper row to the right, INP above it to the left
    foreach {row kind} {upper A upper B lower B lower A} {
        lassign $gate($row,$kind) x1 x2 p1 p2
        if {$row eq "upper"} {
            rect metal1 $x1 $p1 $x2 [expr {$p2 + 0.18}]
            set tab [expr {($x1 + $x2) / 2.0}]
            set track [expr {$kind eq "A" ? $inn_track : $inp_track}]
            rect metal1 [expr {$tab - 0.2}] $p1 [expr {$tab + 0.2}] [expr {[lindex $track 1] + 0.05}]
            via via1 [expr {$tab - 0.2}] [expr {[lindex $track 0] + 0.05}] [expr {$tab + 0.2}] [expr {[lindex $track 1] - 0.05}]
        } else {
            set to [expr {$kind eq "A" ? [lindex $inn_x 1] : [lindex $inp_x 0]}]
            lassign [span [list $x1 $x2 $to]] x1 x2
            rect metal1 $x1 [expr {$p1 - 0.2}] $x2 $p2
            set vertical [expr {$kind eq "A" ? $inn_x : $inp_x}]
            via via1 [lindex $vertical 0] [expr {$p1 - 0.16}] [lindex $vertical 1] [expr {$p2 - 0.04}]
        }
    }
    lassign $gate(upper,A) x1
    rect metal2 $x1 [lindex $inn_track 0] [lindex $inn_x 1] [lindex $inn_track 1]
    lassign $gate(upper,B) x1 x2
    rect metal2 [lindex $inp_x 0] [lindex $inp_track 0] $x2 [lindex $inp_track 1]
    lassign $gate(lower,A) x1 x2 p1 p2
    rect metal2 [lindex $inn_x 0] [expr {$p1 - 0.3}] [lindex $inn_x 1] [lindex $inn_track 1]
    rect metal2 [lindex $inn_x 0] [expr {$p1 - 0.3}] $cell_width [expr {$p1 + 0.9}]
    rect metal2 [lindex $inp_x 0] 0 [lindex $inp_x 1] [lindex $inp_track 1]
    set inn_pin [list [expr {$cell_width - 1.2}] [expr {$p1 - 0.3}] $cell_width [expr {$p1 + 0.9}]]

    # Pair outputs down to the channel tracks
    lassign [span $bus_span(lower,TRIM_A)] x1 x2
    rect metal2 [expr {$x2 - 0.2}] [lindex $high_track 0] [expr {$x2 + 0.2}] [lindex $bus(lower,TRIM_A) 1]
    cross [expr {$x2 - 0.2}] [expr {$x2 + 0.2}] $high_track
    rect metal1 [lindex $trim_a_x 0] [lindex $high_track 0] [expr {$x2 + 0.2}] [lindex $high_track 1]
    lassign [span $bus_span(lower,TRIM_B)] x1 x2
    rect metal2 [expr {$x1 - 0.2}] [lindex $low_track 0] [expr {$x1 + 0.2}] [lindex $bus(lower,TRIM_B) 1]
    cross [expr {$x1 - 0.2}] [expr {$x1 + 0.2}] $low_track
    rect metal1 $m5_gate [lindex $low_track 0] [expr {$load_trim_b + 0.4}] [lindex $low_track 1]

    # Guard ring on TAIL and the well
    lassign $ring rx1 ry1 rx2 ry2
    rect nwell [expr {$rx1 - 0.4}] [expr {$ry1 - 0.4}] [expr {$rx2 + 0.4}] [expr {$ry2 + 0.4}]
    foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}] \
                               $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2 \
                               $rx1 $ry1 [expr {$rx1 + 0.6}] $ry2 \
                               [expr {$rx2 - 0.6}] $ry1 $rx2 $ry2] {
        rect nsd $x1 $y1 $x2 $y2
        rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    foreach {x1 y1 x2 y2} [list [expr {$rx1 + 0.6}] [expr {$ry1 + 0.15}] [expr {$rx2 - 0.6}] [expr {$ry1 + 0.45}] \
                               [expr {$rx1 + 0.6}] [expr {$ry2 - 0.45}] [expr {$rx2 - 0.6}] [expr {$ry2 - 0.15}] \
                               [expr {$rx1 + 0.15}] [expr {$ry1 + 0.6}] [expr {$rx1 + 0.45}] [expr {$ry2 - 0.6}] \
                               [expr {$rx2 - 0.45}] [expr {$ry1 + 0.6}] [expr {$rx2 - 0.15}] [expr {$ry2 - 0.6}]] {
        rect nsc $x1 $y1 $x2 $y2
    }
    via viali [expr {[lindex $tail_jumper 0] + 0.06}] [expr {$ry2 - 0.5}] [expr {[lindex $tail_jumper 1] - 0.06}] [expr {$ry2 - 0.1}]

    # ------------------------------------------------------------------------
    # CC, Miller capacitor: OUT on the bottom plate, ZERO strapped from above
    # ------------------------------------------------------------------------

    lassign $size(CC) model width length
    device $model CC 3.0 $middle_y [list w $width l $length wmax 0 lmax 0]
    set cc_y [expr {$middle_y + $length / 2.0}]
    rect metal3 2.3 [expr {$cc_y - 1.0}] 3.1 [expr {$cc_y + 1.0}]
    via via2 2.4 [expr {$cc_y - 0.4}] 2.9 [expr {$cc_y + 0.4}]
    rect metal2 [lindex $out_x 0] [expr {$cc_y - 0.45}] 2.9 [expr {$cc_y + 0.45}]
    via via1 [expr {[lindex $out_x 0] + 0.1}] [expr {$cc_y - 0.4}] [expr {[lindex $out_x 1] - 0.1}] [expr {$cc_y + 0.4}]
    set strap [expr {3.0 + $width / 2.0}]
    lassign $zero_track y1 y2
    rect metal4 [expr {$strap - 0.4}] [expr {$cc_top - 0.6}] [expr {$strap + 0.4}] $y2
    rect metal3 [expr {$strap - 0.5}] [expr {$cc_top + 1.3}] [expr {$strap + 1.5}] [expr {$y2 + 0.4}]
    via via3 [expr {$strap - 0.2}] [expr {$y1 + 0.1}] [expr {$strap + 0.2}] [expr {$y2 - 0.1}]
    via via2 [expr {$strap + 0.8}] [expr {$y1 + 0.1}] [expr {$strap + 1.2}] [expr {$y2 - 0.1}]
    rect metal2 [expr {$strap + 0.7}] $y1 [lindex $zero_x 1] $y2

    # ------------------------------------------------------------------------
    # MB, MT and M6: unit array, MB in the centre and MT around it
    # ------------------------------------------------------------------------

    lassign $size(MB) model width length fingers
    set slots {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set distance [expr {pow($column - ($columns - 1) / 2.0, 2) + pow($row - ($rows - 1) / 2.0, 2)}]
            lappend slots [list $distance $row $column]
        }
    }
    set owners [concat MB [lrepeat [lindex $size(MT) 4] MT] [lrepeat [lindex $size(M6) 4] M6]]
    set index 0
    foreach slot [lsort -real -index 0 $slots] {
        lassign $slot distance row column
        set owner($row,$column) [expr {$index < $units ? [lindex $owners $index] : "D"}]
        incr index
    }

    set finger_width $unit_finger
    set dummy_width $end_width
    set drain_net {MB IB MT TAIL M6 OUT}

    # The drains of MT and M6 leave through a channel between the strap and
    # the diffusion, OUT next to the strap, so that neither bus crosses the
    # gates on IB and each row's strap lies between OUT and the gate line of
    # the row below. Their metal1 covers only the lower end of each strip.
    # MB drains go straight up to their own gate line.
    unset -nocomplain drains
    for {set row 0} {$row < $rows} {incr row} {
        set strap [expr {$array_y + $row * $row_pitch}]
        set y [expr {$strap + 1.4 + $row_channel}]
        set diff [expr {$y + 0.31}]
        set row_bus(OUT)  [list [expr {$strap + 1.25}] [expr {$strap + 2.05}]]
        set row_bus(TAIL) [list [expr {$strap + 2.45}] [expr {$strap + 3.25}]]

        # Strap on an n-tap, sources down to it, doubled on met2 to screen
        # the gate line below from the OUT bus above
        rect nsd 7.0 [expr {$strap + 0.2}] [expr {$end_right + $dummy_width}] [expr {$strap + 0.8}]
        rect nsc 7.3 [expr {$strap + 0.35}] [expr {$end_right + $dummy_width - 0.3}] [expr {$strap + 0.65}]
        rect locali 7.1 [expr {$strap + 0.25}] [expr {$end_right + $dummy_width - 0.1}] [expr {$strap + 0.75}]
        rect viali 7.3 [expr {$strap + 0.35}] [expr {$end_right + $dummy_width - 0.3}] [expr {$strap + 0.65}]
        rect metal1 7.0 [expr {$strap + 0.1}] [lindex $vdd_x 1] [expr {$strap + 0.9}]
        rect metal2 7.0 [expr {$strap + 0.1}] [lindex $vdd_x 1] [expr {$strap + 0.9}]
        cross [lindex $vdd_x 0] [lindex $vdd_x 1] [list [expr {$strap + 0.1}] [expr {$strap + 0.9}]]

        foreach {x count} [list 7.0 $end_fingers $end_right $end_fingers] {
            set dummy [mos $model UD$row[expr {int($x)}] $x [expr {$y - 0.19}] $finger_width $length $count bottom]
            rect metal1 [expr {[lindex [dict get $dummy strips] 0] - 0.115}] [expr {$strap + 0.5}] \
                [expr {[lindex [dict get $dummy strips] end] + 0.115}] [expr {$diff + 0.1}]
        }

        set nets {}
        set gate_x {}
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$first_x + $column * ($unit_width + 0.6)}]
            set kind $owner($row,$column)
            if {$kind eq "D"} {
                set unit [mos $model U${row}_$column $x [expr {$y - 0.19}] $finger_width $length $fingers bottom]
                rect metal1 [expr {[lindex [dict get $unit strips] 0] - 0.115}] [expr {$strap + 0.5}] \
                    [expr {[lindex [dict get $unit strips] end] + 0.115}] [expr {$diff + 0.1}]
                continue
            }
            set net [dict get $drain_net $kind]
            set cover [if {$net eq "IB"} {list 100} {list +5}]
            set unit [mos $model ${kind}_${row}_$column $x $y $finger_width $length $fingers top $cover]
            lassign [dict get $unit pad] p1 p2
            set strip_index 0
            foreach xs [dict get $unit strips] {
                if {$strip_index % 2 == 0} {
                    rect metal1 [expr {$xs - 0.115}] [expr {$strap + 0.5}] [expr {$xs + 0.115}] [expr {$diff + 0.1}]
                } elseif {$net eq "IB"} {
                    rect metal1 [expr {$xs - 0.115}] [expr {$diff + $finger_width - 0.5}] [expr {$xs + 0.115}] [expr {$p1 + 0.1}]
                } else {
                    rect metal1 [expr {$xs - 0.115}] [lindex $row_bus($net) 0] [expr {$xs + 0.115}] [expr {$diff + 0.6}]
                    strip_via $xs $row_bus($net)
                    lappend drains($net) $xs
                }
                incr strip_index
            }
            if {$net ne "IB"} {
                lappend nets $net
            }
            lappend gate_x {*}[dict get $unit poly]
        }

        # Gate line out to the IB spine
        if {[llength $gate_x] > 0} {
            lassign [span $gate_x] x1 x2
            rect metal1 [lindex $ib_x 0] $p1 $x2 [expr {$p2 + 0.2}]
            if {$row == 0} {
                set ib_pin [list 0 [expr {$p1 - 0.4}] 1.2 [expr {$p2 + 0.6}]]
            }
        }

        # Drain buses out to their spines
        foreach net [lsort -unique $nets] {
            lassign [span $drains($net)] x1 x2
            lassign $row_bus($net) y1 y2
            set spine [set [string tolower $net]_x]
            set x2 [expr {$x2 + 0.16}]
            rect metal2 [lindex $spine 0] $y1 $x2 $y2
            if {$net eq "TAIL"} {
                set tail_end $x2
            }
            cross [expr {[lindex $spine 0] + 0.1}] [expr {[lindex $spine 1] - 0.1}] $row_bus($net)
            lappend spine_y($net) $y1 $y2
        }

        # VDD in the free length of the TAIL track, between OUT and the
        # gate ends
        set screen_left 7.0
        if {"TAIL" in $nets} {
            set screen_left [expr {$tail_end + 0.5}]
        }
        lassign $row_bus(TAIL) y1 y2
        rect metal2 $screen_left $y1 [lindex $vdd_x 1] $y2
        cross [lindex $vdd_x 0] [lindex $vdd_x 1] $row_bus(TAIL)
        unset -nocomplain drains
    }

    # Spines, the n-well and a tap under VDD above the last row. The n-well
    # reaches under the IB spine, so that the spine couples to VDD and not
    # to the substrate.
    set array_top [expr {$array_y + $rows * $row_pitch}]
    set tap_y [expr {$cell_height - 1.3}]
    rect nsd 7.0 $tap_y [expr {$end_right + $dummy_width}] [expr {$tap_y + 0.6}]
    rect nsc 7.3 [expr {$tap_y + 0.15}] [expr {$end_right + $dummy_width - 0.3}] [expr {$tap_y + 0.45}]
    rect locali 7.1 [expr {$tap_y + 0.05}] [expr {$end_right + $dummy_width - 0.1}] [expr {$tap_y + 0.55}]
    rect viali 7.3 [expr {$tap_y + 0.15}] [expr {$end_right + $dummy_width - 0.3}] [expr {$tap_y + 0.45}]
    rect nwell [expr {[lindex $ib_x 0] - 0.4}] [expr {$array_y - 0.3}] [expr {[lindex $vdd_x 1] + 0.4}] $cell_height
    rect metal1 [lindex $vdd_x 0] [expr {$array_y + 0.1}] [lindex $vdd_x 1] $cell_height
    rect metal1 [lindex $ib_x 0] [expr {$array_y + 1.4}] [lindex $ib_x 1] [expr {$array_top - 0.3}]
    rect metal1 [lindex $screen_x 0] [expr {$array_y + 1.0}] [lindex $screen_x 1] $cell_height
    lassign [span $spine_y(TAIL)] y1 y2
    rect metal1 [lindex $tail_x 0] [lindex $tail_track 0] [lindex $tail_x 1] $y2
    lassign [span $spine_y(OUT)] y1 y2
    rect metal1 [lindex $out_x 0] [lindex $out_bus 0] [lindex $out_x 1] $y2

    # IB from its spine out to the left edge, at the lowest gate line
    lassign $ib_pin x1 y1 x2 y2
    rect metal2 0 $y1 [lindex $ib_x 1] $y2
    cross [expr {[lindex $ib_x 0] + 0.1}] [expr {[lindex $ib_x 1] - 0.1}] [list $y1 $y2]

    # TAIL from its spine across to the pair
    lassign $tail_track y1 y2
    rect metal2 [lindex $tail_x 0] $y1 [lindex $tail_jumper 1] $y2
    cross [expr {[lindex $tail_x 0] + 0.1}] [expr {[lindex $tail_x 1] - 0.1}] $tail_track
    cross {*}$tail_jumper $tail_track

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    set ports [list \
        VDD    metal1 [list 0 [expr {$cell_height - 2}] $cell_width $cell_height] \
        VSS    metal1 [list 0 0 $cell_width 2] \
        INP    metal2 [list [expr {[lindex $inp_x 0] - 0.2}] 0 [expr {[lindex $inp_x 1] + 0.2}] 1.2] \
        INN    metal2 $inn_pin \
        OUT    metal2 $out_pin \
        IB     metal2 $ib_pin \
        TRIM_A metal2 [list [expr {[lindex $trim_a_x 0] - 0.2}] 0 [expr {[lindex $trim_a_x 1] + 0.2}] 1.2] \
        TRIM_B metal2 [list [expr {[lindex $trim_b_x 0] - 0.2}] 0 [expr {[lindex $trim_b_x 1] + 0.2}] 1.2]]
    pins $ports

    cell_size tia_ota $cell_width $cell_height
    cell_end tia_ota
}

tia_ota::draw
