# ----------------------------------------------------------------------------
# bias_rx.tcl : layout of the bias receiver
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bias_rx {}

# ============================================================================
# Sizes
# ============================================================================
#   device      model                W      L     fingers  reason
set bias_rx::sizes {
    cascode     nfet_01v8            4      1     1        "one per 2 uA unit, gate on IBIAS"
    bottom      nfet_01v8            4      2     1        "2 uA unit in moderate inversion"
    dummy_top   nfet_01v8            4      1     1        "row-end dummy, as the cascode"
    dummy_bot   nfet_01v8            4      2     1        "row-end dummy, as the bottom device"
    R1          res_high_po_1p41     1.41   82    1        "20 kOhm, I*R near 0.2 V at tt"
    C1          cap_mim_m3_1         32     32    1        "2.1 pF on the bottom gate line"
}

proc bias_rx::gen {device name x y} {
    upvar 1 size size
    lassign $size($device) model width length fingers
    set extra {}
    switch $device {
        bottom    {set extra {topc 1 botc 0}}
        dummy_bot {set extra {topc 0 botc 1}}
        cascode   {set extra {topc 0 botc 1}}
        dummy_top {set extra {topc 1 botc 0}}
    }
    return [device $model $name $x $y [list w $width l $length nf $fingers guard 0 {*}$extra]]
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

# The drawing runs in a procedure of its own namespace, because the core
# sources every leaf into one session
proc bias_rx::draw {} {
    variable sizes
    foreach {device model width length fingers reason} $sizes {
        set size($device) [list $model $width $length $fingers]
    }

    # Column order of the units, a dummy at each end. I feeds the input
    # diode, O feeds IB_OTA and X feeds IB_DAC. The I and O centroids both
    # sit on the centre column, which carries X.
    set columns {D I O I O O X I O I I O D}
    set unit_net   {I BOTTOM_GATE O IB_OTA X IB_DAC}
    set tap_net    {I IN_TAP O OTA_TAP X DAC_TAP}

    set pitch      3.6
    set array_x    6.2
    set bottom_y   3.0
    set cascode_y  9.5
    set width      57.5
    set height     92.0

    # Horizontal buses: met1 between the rows, met2 above the cascode row
    set bus(BOTTOM_GATE,m1) {7.29 7.69}
    set bus(IN_TAP)         {8.05 8.45}
    set bus(OTA_TAP)        {8.80 9.20}
    set bus(IBIAS)          {9.45 9.78}
    set bus(IB_DAC)         {14.80 15.20}
    set bus(BOTTOM_GATE,m2) {15.60 16.00}
    set bus(IB_OTA)         {16.40 16.80}

    # Left-side verticals and the right-side columns
    set ibias_x     {4.20 4.60}
    set gate_x      {5.20 5.60}
    set dac_x       {53.60 54.00}
    set vss_x       {55.50 56.50}

    cell_begin bias_rx

    # ========================================================================
    # Rails and substrate tie
    # ========================================================================

    rect metal1 0 0 $width 2
    rect metal1 0 [expr {$height - 2}] $width $height
    rect psd 4.0 0.55 [expr {$width - 0.5}] 1.45
    rect psc 4.3 0.83 [expr {$width - 0.8}] 1.17
    rect locali 4.1 0.75 [expr {$width - 0.6}] 1.25
    rect viali 4.3 0.83 [expr {$width - 0.8}] 1.17

    # ========================================================================
    # Unit array
    # ========================================================================

    set index 0
    foreach kind $columns {
        set center [expr {$array_x + $pitch * $index + $pitch / 2.0}]
        set left2  [expr {$center - 1.29}]
        set left1  [expr {$center - 0.79}]
        if {$kind eq "D"} {
            gen dummy_bot D${index}B $left2 [expr {$bottom_y - 0.31}]
            gen dummy_top D${index}T $left1 [expr {$cascode_y + 0.31}]

            # Bottom dummy shorted onto the rail
            rect metal1 [expr {$center - 1.26}] 1.5 [expr {$center + 1.26}] 3.13

            # Top dummy shorted at its gate, then down to the rail on met2
            rect metal1 [expr {$center - 0.76}] 13.94 [expr {$center + 0.76}] 14.33
            via via1 [expr {$center - 0.3}] 13.97 [expr {$center + 0.3}] 14.30
            rect metal2 [expr {$center - 0.3}] 1.3 [expr {$center + 0.3}] 14.30
            via via1 [expr {$center - 0.3}] 1.3 [expr {$center + 0.3}] 1.9
        } else {
            gen bottom M${index}B $left2 $bottom_y
            gen cascode M${index}T $left1 $cascode_y

            # Bottom source onto the rail
            rect metal1 [expr {$center + 1.03}] 1.5 [expr {$center + 1.26}] 3.13

            # Bottom drain up to the cascode source
            via via1 [expr {$center - 1.305}] 5.0 [expr {$center - 0.985}] 5.6
            via via1 [expr {$center - 0.805}] 11.5 [expr {$center - 0.485}] 12.1
            rect metal2 [expr {$center - 1.305}] 5.0 [expr {$center - 0.485}] 12.1

            # Tap joined to its group
            set tap [dict get $tap_net $kind]
            if {$kind ne "X"} {
                lassign $bus($tap) y1 y2
                via via1 [expr {$center - 1.1}] [expr {$y1 + 0.04}] [expr {$center - 0.7}] [expr {$y2 - 0.04}]
                lappend bus_span($tap) [expr {$center - 1.305}] [expr {$center - 0.485}]
            }

            # Cascode drain up to its output bus
            set net [dict get $unit_net $kind]
            set key [expr {$net eq "BOTTOM_GATE" ? "BOTTOM_GATE,m2" : $net}]
            lassign $bus($key) y1 y2
            rect metal1 [expr {$center + 0.53}] 13.9 [expr {$center + 0.76}] $y2
            via via1 [expr {$center + 0.485}] [expr {$y1 + 0.04}] [expr {$center + 0.805}] [expr {$y2 - 0.04}]
            lappend bus_span($key) [expr {$center + 0.485}] [expr {$center + 0.805}]
            lappend gate_span [expr {$center - 0.98}] [expr {$center + 0.98}]
        }
        incr index
    }

    # ========================================================================
    # Buses
    # ========================================================================

    foreach tap {IN_TAP OTA_TAP} {
        lassign [span $bus_span($tap)] x1 x2
        lassign $bus($tap) y1 y2
        rect metal1 $x1 $y1 $x2 $y2
    }

    # Gate lines run out to the left-side verticals
    lassign [span $gate_span] x1 x2
    lassign $bus(BOTTOM_GATE,m1) y1 y2
    rect metal1 [expr {[lindex $gate_x 0] - 0.05}] $y1 $x2 $y2
    via via1 [expr {[lindex $gate_x 0] - 0.05}] [expr {$y1 + 0.04}] [expr {[lindex $gate_x 1] + 0.05}] [expr {$y2 - 0.04}]
    lassign $bus(IBIAS) y1 y2
    rect metal1 [expr {[lindex $ibias_x 0] - 0.05}] $y1 [expr {$x2 - 0.5}] $y2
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

    # ========================================================================
    # R1 and C1
    # ========================================================================

    # The ring's lower side lies in the VSS rail; the lower end is IBIAS
    lassign $size(R1) model rwidth rlength
    device $model R1 0.8 1.6 [list w $rwidth l $rlength guard 1]
    rect locali 0.715 1.45 3.425 1.75
    rect viali 1.1 1.515 2.9 1.685
    via via1 1.6 2.5 2.5 3.0
    rect metal2 1.6 2.45 [lindex $ibias_x 1] 3.05
    via via1 1.6 87.0 2.5 87.5
    rect metal2 1.6 86.95 [lindex $gate_x 1] 87.55

    # Bottom plate on VSS, so that it shields the gate line from the routing
    # below and from the substrate
    lassign $size(C1) model cwidth clength
    device $model C1 8.0 19.0 [list w $cwidth l $clength wmax 0 lmax 0]
    rect metal4 5.0 34.4 8.6 35.2
    rect metal3 5.0 34.3 5.8 36.6
    via via3 5.2 34.6 5.6 35.0
    via via2 5.2 35.7 5.6 36.1
    via via2 40.7 25.1 41.1 25.9
    rect metal2 40.7 25.0 [lindex $vss_x 1] 26.0
    via via1 [expr {[lindex $vss_x 0] + 0.1}] 25.1 [expr {[lindex $vss_x 1] - 0.1}] 25.9
    rect metal1 [lindex $vss_x 0] 0 [lindex $vss_x 1] 26.05

    # ========================================================================
    # Verticals and ports
    # ========================================================================

    rect metal2 [lindex $ibias_x 0] 0 [lindex $ibias_x 1] [lindex $bus(IBIAS) 1]
    rect metal2 [lindex $gate_x 0] [lindex $bus(BOTTOM_GATE,m1) 0] [lindex $gate_x 1] 87.55
    rect metal2 [lindex $dac_x 0] 0 [lindex $dac_x 1] [lindex $bus(IB_DAC) 1]

    pin VDD    metal1 0 [expr {$height - 2}] $width $height 1
    pin VSS    metal1 0 0 $width 2 2
    pin IBIAS  metal2 3.9 0 4.9 1.2 3
    pin IB_OTA metal2 [expr {$width - 1.2}] 16.0 $width 17.2 4
    pin IB_DAC metal2 53.3 0 54.3 1.2 5

    cell_size bias_rx $width $height
    cell_end bias_rx
}

bias_rx::draw
