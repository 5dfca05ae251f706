# ----------------------------------------------------------------------------
# bias_rx.tcl : layout of the bias receiver
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bias_rx {}

# ============================================================================
# Sizes
# ============================================================================
# One unit is a cascode over a bottom device. The row-end dummies copy them.
#   device      model                W      L     fingers  reason
set bias_rx::sizes {
    cascode     nfet_01v8            4      1     1        "one per 2 uA unit, gate on IBIAS"
    bottom      nfet_01v8            4      2     1        "2 uA unit in moderate inversion"
    R1          res_high_po_1p41     1.41   27.335 3       "20 kOhm in three series pieces, I*R near 0.2 V at tt"
    C1          cap_mim_m3_1         32     32    1        "2.1 pF on the bottom gate line"
}

# ============================================================================
# Helpers
# ============================================================================

# Places one single-finger NMOS centred on x, with its gate contact on one
# side, and returns the centres of its two strips
proc bias_rx::unit {name entry center y side} {
    lassign $entry model width length
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set left [expr {$center - $length / 2.0 - 0.29}]
    device $model $name $left $y [list w $width l $length nf 1 guard 0 {*}$contacts]
    set offset [expr {$length / 2.0 + 0.145}]
    return [list [expr {$center - $offset}] [expr {$center + $offset}]]
}

# A via with both metals grown vertically, for the one-direction enclosure
proc bias_rx::via {layer x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach metal [dict get $metals $layer] {
        rect $metal $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc bias_rx::span {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# ============================================================================
# Drawing
# ============================================================================
# The drawing runs in a procedure of its own namespace, because the core
# sources every leaf into one session.

proc bias_rx::draw {} {
    variable sizes
    foreach {device model width length fingers reason} $sizes {
        set size($device) [list $model $width $length $fingers]
    }
    lassign $size(cascode) model cascode_w cascode_l
    lassign $size(bottom) model bottom_w bottom_l
    lassign $size(R1) model r1_w r1_l
    lassign $size(C1) model c1_w c1_l

    # Column order of the units, a dummy at each end. I feeds the input
    # diode, O feeds IB_OTA and X feeds IB_DAC. The I and O centroids both
    # sit on the centre column, which carries X.
    set columns  {D I O I O O X I O I I O D}
    set unit_net {I BOTTOM_GATE O IB_OTA X IB_DAC}
    set tap_net  {I IN_TAP O OTA_TAP X DAC_TAP}

    # ------------------------------------------------------------------------
    # Floorplan from the sizes
    # ------------------------------------------------------------------------

    # Rows and the met1 buses between them
    set bottom_y    3.0
    set bottom_diff [list [expr {$bottom_y + 0.13}] [expr {$bottom_y + 0.13 + $bottom_w}]]
    set gate_y      [expr {[lindex $bottom_diff 1] + 0.16}]
    set bus(BOTTOM_GATE,m1) [list $gate_y [expr {$gate_y + 0.4}]]
    set bus(IN_TAP)  [list [expr {$gate_y + 0.76}] [expr {$gate_y + 1.16}]]
    set bus(OTA_TAP) [list [expr {$gate_y + 1.51}] [expr {$gate_y + 1.91}]]
    set cascode_y    [expr {$gate_y + 2.21}]
    set bus(IBIAS)   [list [expr {$gate_y + 2.16}] [expr {$cascode_y + 0.28}]]
    set cascode_diff [list [expr {$cascode_y + 0.44}] [expr {$cascode_y + 0.44 + $cascode_w}]]

    # Met2 output buses above the cascode row
    set top [lindex $cascode_diff 1]
    set bus(IB_DAC)         [list [expr {$top + 0.86}] [expr {$top + 1.26}]]
    set bus(BOTTOM_GATE,m2) [list [expr {$top + 1.66}] [expr {$top + 2.06}]]
    set bus(IB_OTA)         [list [expr {$top + 2.46}] [expr {$top + 2.86}]]

    # Columns, with the IBIAS and gate verticals between R1 and the array.
    # R1 is drawn as vertical pieces in series, which LVS merges into the
    # one resistor of the schematic.
    set r1_pitch  3.2
    set r1_shift  [expr {([lindex $size(R1) 3] - 1) * $r1_pitch}]
    set ibias_x  [list [expr {4.20 + $r1_shift}] [expr {4.60 + $r1_shift}]]
    set gate_x   [list [expr {5.20 + $r1_shift}] [expr {5.60 + $r1_shift}]]
    set array_x  [expr {6.2 + $r1_shift}]
    set pitch    [expr {max($bottom_l, $cascode_l) + 1.6}]
    set array_right [expr {$array_x + [llength $columns] * $pitch}]
    set dac_x    [list [expr {$array_right + 0.6}] [expr {$array_right + 1.0}]]

    # C1 beside the array, VSS brought up to its bottom plate on the right
    set c1_x     [expr {[lindex $dac_x 1] + 2.0}]
    set c1_y     3.0
    set c1_right [expr {$c1_x + $c1_w + 1.86}]
    set c1_mid   [expr {$c1_y + $c1_l / 2.0 + 0.2}]
    set vss_left [expr {$c1_right + 1.0}]
    set vss_x    [list $vss_left [expr {$vss_left + 1.0}]]

    # R1 on the left, its first piece's lower end on IBIAS and its last
    # piece's upper end on the gate line
    set r1_low   [expr {1.6 + 0.595}]
    set r1_high  [expr {$r1_low + $r1_l + 2.0}]
    set r1_top   [expr {1.6 - 0.265 + $r1_l + 5.82}]
    set gate_top [expr {$r1_high + 1.35}]

    set width  [expr {ceil(([lindex $vss_x 1] + 1.0) * 2 - 1e-6) / 2.0}]
    set height [expr {ceil(max($r1_top + 2.8, $c1_y + $c1_l + 4.0,
                               [lindex $bus(IB_OTA) 1] + 3.0) * 2 - 1e-6) / 2.0}]

    cell_begin bias_rx

    # ------------------------------------------------------------------------
    # Rails and substrate tie
    # ------------------------------------------------------------------------

    rect metal1 0 0 $width 2
    rect metal1 0 [expr {$height - 2}] $width $height
    set tie [expr {4.0 + $r1_shift}]
    rect psd $tie 0.55 [expr {$width - 0.5}] 1.45
    rect psc [expr {$tie + 0.3}] 0.83 [expr {$width - 0.8}] 1.17
    rect locali [expr {$tie + 0.1}] 0.75 [expr {$width - 0.6}] 1.25
    rect viali [expr {$tie + 0.3}] 0.83 [expr {$width - 0.8}] 1.17

    # ------------------------------------------------------------------------
    # Unit array
    # ------------------------------------------------------------------------

    lassign $bottom_diff bottom1 bottom2
    lassign $cascode_diff cascode1 cascode2
    set index 0
    foreach kind $columns {
        set center [expr {$array_x + $pitch * ($index + 0.5)}]
        if {$kind eq "D"} {
            lassign [unit D${index}B $size(bottom) $center [expr {$bottom_y - 0.31}] bottom] s1 s2
            lassign [unit D${index}T $size(cascode) $center [expr {$cascode_y + 0.31}] top] c1 c2

            # Bottom dummy shorted onto the rail
            rect metal1 [expr {$s1 - 0.115}] 1.5 [expr {$s2 + 0.115}] $bottom1

            # Top dummy shorted at its gate, then down to the rail on met2.
            # Its gate also ties the tap strip above the cascode row.
            rect metal1 [expr {$c1 - 0.115}] $cascode2 [expr {$c2 + 0.115}] [expr {$cascode2 + 0.39}]
            rect locali [expr {$center - $cascode_l / 2.0}] [expr {$cascode2 + 0.19}] \
                [expr {$center + $cascode_l / 2.0}] [expr {$cascode2 + 0.95}]
            via via1 [expr {$center - 0.3}] [expr {$cascode2 + 0.03}] [expr {$center + 0.3}] [expr {$cascode2 + 0.36}]
            rect metal2 [expr {$center - 0.3}] 1.3 [expr {$center + 0.3}] [expr {$cascode2 + 0.36}]
            via via1 [expr {$center - 0.3}] 1.3 [expr {$center + 0.3}] 1.9
            incr index
            continue
        }
        lassign [unit M${index}B $size(bottom) $center $bottom_y top] drain source
        lassign [unit M${index}T $size(cascode) $center $cascode_y bottom] tap output

        # Bottom source onto the rail
        rect metal1 [expr {$source - 0.115}] 1.5 [expr {$source + 0.115}] $bottom1

        # Bottom drain up to the cascode source
        set low [expr {($bottom1 + $bottom2) / 2.0}]
        set high [expr {($cascode1 + $cascode2) / 2.0}]
        via via1 [expr {$drain - 0.16}] [expr {$low - 0.3}] [expr {$drain + 0.16}] [expr {$low + 0.3}]
        via via1 [expr {$tap - 0.16}] [expr {$high - 0.3}] [expr {$tap + 0.16}] [expr {$high + 0.3}]
        set link [span [list [expr {$drain - 0.16}] [expr {$drain + 0.16}] [expr {$tap - 0.16}] [expr {$tap + 0.16}]]]
        rect metal2 [lindex $link 0] [expr {$low - 0.3}] [lindex $link 1] [expr {$high + 0.3}]

        # Tap joined to its group
        set net [dict get $tap_net $kind]
        if {$kind ne "X"} {
            lassign $bus($net) y1 y2
            set middle [expr {([lindex $link 0] + [lindex $link 1]) / 2.0}]
            via via1 [expr {$middle - 0.2}] [expr {$y1 + 0.04}] [expr {$middle + 0.2}] [expr {$y2 - 0.04}]
            lappend bus_span($net) {*}$link
        }

        # Cascode drain up to its output bus
        set net [dict get $unit_net $kind]
        set key [expr {$net eq "BOTTOM_GATE" ? "BOTTOM_GATE,m2" : $net}]
        lassign $bus($key) y1 y2
        rect metal1 [expr {$output - 0.115}] [expr {$cascode2 - 0.04}] [expr {$output + 0.115}] $y2
        via via1 [expr {$output - 0.16}] [expr {$y1 + 0.04}] [expr {$output + 0.16}] [expr {$y2 - 0.04}]
        lappend bus_span($key) [expr {$output - 0.16}] [expr {$output + 0.16}]
        lappend bottom_gate [expr {$center - $bottom_l / 2.0 + 0.02}] [expr {$center + $bottom_l / 2.0 - 0.02}]
        lappend cascode_gate [expr {$center - $cascode_l / 2.0 + 0.02}] [expr {$center + $cascode_l / 2.0 - 0.02}]
        incr index
    }

    # Substrate tap above the cascode row, for latch-up spacing
    set tap_y [expr {$cascode2 + 0.6}]
    rect psd [expr {$array_x + 0.3}] $tap_y [expr {$array_right - 0.3}] [expr {$tap_y + 0.3}]
    rect locali [expr {$array_x + 0.3}] [expr {$tap_y - 0.05}] [expr {$array_right - 0.3}] [expr {$tap_y + 0.35}]
    rect psc [expr {$array_x + 0.5}] $tap_y [expr {$array_right - 0.5}] [expr {$tap_y + 0.3}]

    # ------------------------------------------------------------------------
    # Buses
    # ------------------------------------------------------------------------

    foreach net {IN_TAP OTA_TAP} {
        lassign [span $bus_span($net)] x1 x2
        lassign $bus($net) y1 y2
        rect metal1 $x1 $y1 $x2 $y2
    }

    # Gate lines run out to the left-side verticals
    lassign [span $bottom_gate] x1 x2
    lassign $bus(BOTTOM_GATE,m1) y1 y2
    rect metal1 [expr {[lindex $gate_x 0] - 0.05}] $y1 $x2 $y2
    via via1 [expr {[lindex $gate_x 0] - 0.05}] [expr {$y1 + 0.04}] [expr {[lindex $gate_x 1] + 0.05}] [expr {$y2 - 0.04}]
    lassign [span $cascode_gate] x1 x2
    lassign $bus(IBIAS) y1 y2
    rect metal1 [expr {[lindex $ibias_x 0] - 0.05}] $y1 $x2 $y2
    via via1 [expr {[lindex $ibias_x 0] - 0.05}] $y1 [expr {[lindex $ibias_x 1] + 0.05}] $y2

    # Output buses on met2
    lassign [span $bus_span(BOTTOM_GATE,m2)] x1 x2
    lassign $bus(BOTTOM_GATE,m2) y1 y2
    rect metal2 [lindex $gate_x 0] $y1 $x2 $y2
    lassign [span $bus_span(IB_DAC)] x1 x2
    lassign $bus(IB_DAC) y1 y2
    rect metal2 $x1 $y1 [lindex $dac_x 1] $y2
    lassign [span $bus_span(IB_OTA)] x1 x2
    lassign $bus(IB_OTA) y1 y2
    rect metal2 $x1 $y1 $width $y2

    # ------------------------------------------------------------------------
    # R1 and C1
    # ------------------------------------------------------------------------

    # Pieces in series, low ends joined between pieces 1 and 2, high ends
    # between 0 and 1. Each ring's lower side lies in the VSS rail.
    set pieces [lindex $size(R1) 3]
    for {set k 0} {$k < $pieces} {incr k} {
        set x0 [expr {0.8 + $k * $r1_pitch}]
        device [lindex $size(R1) 0] R1_$k $x0 1.6 [list w $r1_w l $r1_l guard 1]
        rect locali [expr {$x0 - 0.085}] 1.45 [expr {$x0 + 2.625}] 1.75
        rect viali [expr {$x0 + 0.3}] 1.515 [expr {$x0 + 2.1}] 1.685
        set low_pad($k)  [list [expr {$x0 + 0.8}] [expr {$r1_low + 0.3}] [expr {$x0 + 1.7}] [expr {$r1_low + 0.8}]]
        set high_pad($k) [list [expr {$x0 + 0.8}] [expr {$r1_high + 0.8}] [expr {$x0 + 1.7}] [expr {$r1_high + 1.3}]]
    }
    for {set k 0} {$k < $pieces - 1} {incr k} {
        set ends [expr {$k % 2 == 0 ? "high_pad" : "low_pad"}]
        lassign [set ${ends}($k)] x1 y1
        lassign [set ${ends}([expr {$k + 1}])] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    lassign $low_pad(0) x1 y1 x2 y2
    via via1 $x1 $y1 $x2 $y2
    rect metal2 $x1 [expr {$y1 - 0.05}] [lindex $ibias_x 1] [expr {$y2 + 0.05}]
    set last [expr {$pieces - 1}]
    lassign [set [expr {$last % 2 == 0 ? "high_pad" : "low_pad"}]($last)] x1 y1 x2 y2
    via via1 $x1 $y1 $x2 $y2
    rect metal2 $x1 [expr {$y1 - 0.05}] [lindex $gate_x 1] [expr {$y2 + 0.05}]

    # Top plate strapped over the array on met4 to the gate vertical
    set strap_left [expr {[lindex $gate_x 0] - 0.2}]
    set strap_right [expr {[lindex $gate_x 1] + 0.2}]
    # Bottom plate on VSS, so that it shields the gate line from the routing
    # below and from the substrate
    device [lindex $size(C1) 0] C1 $c1_x $c1_y [list w $c1_w l $c1_l wmax 0 lmax 0]
    rect metal4 $strap_left [expr {$c1_mid - 0.8}] [expr {$c1_x + 0.6}] $c1_mid
    rect metal3 $strap_left [expr {$c1_mid - 0.9}] $strap_right [expr {$c1_mid + 1.4}]
    via via3 [lindex $gate_x 0] [expr {$c1_mid - 0.6}] [lindex $gate_x 1] [expr {$c1_mid - 0.2}]
    via via2 [lindex $gate_x 0] [expr {$c1_mid + 0.5}] [lindex $gate_x 1] [expr {$c1_mid + 0.9}]
    set plate [expr {$c1_right - 1.16}]
    set vss_y [expr {$c1_y + 6.5}]
    via via2 $plate [expr {$vss_y - 0.4}] [expr {$plate + 0.4}] [expr {$vss_y + 0.4}]
    rect metal2 $plate [expr {$vss_y - 0.5}] [lindex $vss_x 1] [expr {$vss_y + 0.5}]
    via via1 [expr {[lindex $vss_x 0] + 0.1}] [expr {$vss_y - 0.4}] [expr {[lindex $vss_x 1] - 0.1}] [expr {$vss_y + 0.4}]
    rect metal1 [lindex $vss_x 0] 0 [lindex $vss_x 1] [expr {$vss_y + 0.55}]

    # ------------------------------------------------------------------------
    # Verticals and ports
    # ------------------------------------------------------------------------

    rect metal2 [lindex $ibias_x 0] 0 [lindex $ibias_x 1] [lindex $bus(IBIAS) 1]
    rect metal2 [lindex $gate_x 0] [lindex $bus(BOTTOM_GATE,m1) 0] [lindex $gate_x 1] $gate_top
    rect metal2 [lindex $dac_x 0] 0 [lindex $dac_x 1] [lindex $bus(IB_DAC) 1]

    lassign $bus(IB_OTA) y1 y2
    set ports [list \
        VDD    metal1 [list 0 [expr {$height - 2}] $width $height] \
        VSS    metal1 [list 0 0 $width 2] \
        IBIAS  metal2 [list [expr {[lindex $ibias_x 0] - 0.3}] 0 [expr {[lindex $ibias_x 1] + 0.3}] 1.2] \
        IB_OTA metal2 [list [expr {$width - 1.2}] [expr {$y1 - 0.4}] $width [expr {$y2 + 0.4}]] \
        IB_DAC metal2 [list [expr {[lindex $dac_x 0] - 0.3}] 0 [expr {[lindex $dac_x 1] + 0.3}] 1.2]]
    pins $ports

    cell_size bias_rx $width $height
    cell_end bias_rx
}

bias_rx::draw
