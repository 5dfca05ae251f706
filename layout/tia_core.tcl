# ----------------------------------------------------------------------------
# tia_core.tcl : amplifier core, three leaves stacked at the column pitch
# ----------------------------------------------------------------------------

set layout_dir [file dirname [file normalize [info script]]]
if {![info exists core_only]} {
    set core_only 1
}
set write_gds 0
source [file join $layout_dir common.tcl]
foreach leaf {bias_rx tia_ota fb_net} {
    source [file join $layout_dir $leaf.tcl]
}

namespace eval tia_core {}

# ============================================================================
# Floorplan
# ============================================================================
# The OTA sits on top with its PMOS array under the VDD rail, fb_net below it
# sharing its VSS rail, and the bias receiver at the bottom, flipped so that
# IB_OTA faces the left routing channel. The left channel carries IB up and
# VREF, TRIM_A and TRIM_B down; the right channel carries OUT and the range
# enables down. IN joins the OTA's right edge to fb_net in the gap above it.

set tia_core::pitch    120.0
set tia_core::left     3.0
set tia_core::gap_vdd  3.0
set tia_core::gap_vss  7.0
set tia_core::wire     0.3

# Left channel lines, x centres: three on met3, IB on met2 under them
set tia_core::line_x {
    VREF    0.35
    TRIM_B  0.95
    TRIM_A  1.55
    IB      0.9
}

proc tia_core::draw {} {
    global size_of
    variable pitch
    variable left
    variable gap_vdd
    variable gap_vss
    variable wire
    variable line_x

    lassign $size_of(bias_rx) bias_width bias_height
    lassign $size_of(fb_net) fb_width fb_height
    lassign $size_of(tia_ota) ota_width ota_height

    # A leaf too wide for the pitch widens the core, and the channel
    # configuration's pitch row fails on it
    set channel_edge [expr {[dict get $line_x TRIM_A] + $wire / 2.0 + 0.3}]
    set fb_x  [expr {max($channel_edge, $pitch - $fb_width)}]
    set width [expr {max($pitch, $fb_x + $fb_width, $left + $ota_width + 2.0)}]
    set fb_y  [expr {$bias_height + $gap_vdd}]
    set gap_y [expr {$fb_y + $fb_height}]
    set ota_y [expr {$gap_y + $gap_vss}]
    set top   [expr {$ota_y + $ota_height}]

    cell_begin tia_core
    place bias_rx $left 0 1
    place fb_net $fb_x $fb_y
    place tia_ota $left $ota_y

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # VSS: bottom rail, and the band between fb_net and the OTA, joined by a
    # strap down the right edge. VDD: the band between the bias receiver
    # and fb_net, and the top rail, joined by a met4 strap down the left edge.

    # The rails facing each other across a gap are joined by narrow straps,
    # not filled, so that no met1 wider than 3 um lies beside a leaf's own
    # metal.
    rect metal1 0 0 $width 2
    rect metal1 0 [expr {$top - 2}] $width $top
    foreach {y1 y2} [list [expr {$gap_y - 2}] $gap_y $ota_y [expr {$ota_y + 2}] \
                         [expr {$bias_height - 2}] $bias_height $fb_y [expr {$fb_y + 2}]] {
        rect metal1 0 $y1 $width $y2
    }
    for {set x 4.0} {$x < $width} {set x [expr {$x + 12.0}]} {
        rect metal1 $x $gap_y [expr {$x + 1.0}] $ota_y
        rect metal1 $x $bias_height [expr {$x + 1.0}] $fb_y
    }

    # The VSS strap is on met5, because fb_net's capacitors reach its right
    # edge on met3 and met4, and it lands in the gap above fb_net
    set strap [expr {$width - 1.0}]
    set landing [expr {$gap_y + 3.5}]
    rect metal1 [expr {$strap - 0.5}] $gap_y [expr {$strap + 0.5}] $ota_y
    path metal5 1.6 [list $strap 1.0 $strap $landing]
    via_stack metal1 metal5 $strap 1.0
    via_stack metal1 metal5 $strap $landing

    set band [expr {$bias_height - 1.0}]
    path metal4 0.8 [list 6.0 $band 0.6 $band 0.6 [expr {$top - 1.0}] 1.6 [expr {$top - 1.0}]]
    via_stack metal1 metal4 6.0 $band
    via_stack metal1 metal4 1.6 [expr {$top - 1.0}]

    # ------------------------------------------------------------------------
    # IB, from the bias receiver up the left channel to the OTA
    # ------------------------------------------------------------------------

    set x [dict get $line_x IB]
    lassign [centre_of [port_at bias_rx IB_OTA]] x1 y1
    lassign [centre_of [port_at tia_ota IB]] x2 y2
    path metal2 $wire [list $x1 $y1 $x $y1 $x $y2 $x2 $y2]

    # ------------------------------------------------------------------------
    # OTA ports down into the gap above fb_net
    # ------------------------------------------------------------------------
    # VREF and the trim nodes turn left on met3, the leftmost line on the
    # highest track, so that no turn crosses another line.

    foreach {port net track} {INP VREF 4.5 TRIM_B TRIM_B 3.5 TRIM_A TRIM_A 2.5} {
        set x [dict get $line_x $net]
        lassign [port_at tia_ota $port] x1 y1 x2 y2
        set xp [expr {($x1 + $x2) / 2.0}]
        set y [expr {$gap_y + $track}]
        path metal2 $wire [list $xp $y1 $xp $y]
        via_stack metal2 metal3 $xp $y
        path metal3 $wire [list $xp $y $x $y $x 0]
    }

    # OTA output across to fb_net, nearest the OTA
    lassign [port_at tia_ota OUT] x1 y1 x2 y2
    lassign [port_at fb_net OTA_OUT] u1 v1 u2 v2
    set y [expr {$gap_y + 5.5}]
    path metal2 0.6 [list [expr {($x1 + $x2) / 2.0}] $y1 [expr {($x1 + $x2) / 2.0}] $y \
        [expr {($u1 + $u2) / 2.0}] $y [expr {($u1 + $u2) / 2.0}] $v2]

    # IN from the detector edge down the right edge, between two VSS
    # shields, to fb_net. VSS is the resistors' body, so the shields add to
    # IN's own capacitance and not to its coupling. The OTA's input joins
    # it on met3 just above fb_net's IN port, so that the photocurrent's
    # path holds no wire between that joint and the OTA.
    lassign [centre_of [port_at tia_ota INN]] x1 y1
    lassign [port_at fb_net IN] u1 v1 u2 v2
    set x [expr {$left + $ota_width + 1.5}]
    set y [expr {$gap_y + 2.0}]
    set u [expr {($u1 + $u2) / 2.0}]
    path metal2 $wire [list $x [expr {$top - $wire / 2.0}] $x $y $u $y $u $v2]
    set in_box [list [expr {$x - $wire / 2.0}] [expr {$top - 1.0}] [expr {$x + $wire / 2.0}] $top]
    via_stack metal2 metal3 $x1 $y1
    path metal3 $wire [list $x1 $y1 $x $y1 $x $y $u $y]
    via_stack metal2 metal3 $u $y

    set shield_top [expr {$top - 3.5}]
    set inner [expr {$x - 1.0}]
    set outer $strap
    path metal2 $wire [list $inner [expr {$y1 + 1.0}] $inner $shield_top]
    path metal2 $wire [list $outer [expr {$gap_y + 3.5}] $outer $shield_top]
    path metal1 $wire [list $inner $shield_top $outer $shield_top]
    via_stack metal1 metal2 $inner $shield_top
    via_stack metal1 metal2 $outer $shield_top

    # ------------------------------------------------------------------------
    # fb_net's lower ports down the right channel
    # ------------------------------------------------------------------------

    # VSS shields run between the lines, because a switching enable
    # otherwise kicks its neighbour by a tenth of the supply
    set lines {}
    foreach port {OUT FHI FLO SHI SLO} {
        lassign [port_at fb_net $port] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        path metal2 $wire [list $x $y2 $x 0]
        set foot($port) [list [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] 1.0]
        lappend lines $x
    }
    foreach left [lrange $lines 0 end-1] right [lrange $lines 1 end] {
        set x [expr {($left + $right) / 2.0}]
        path metal2 $wire [list $x 1.0 $x [expr {$fb_y - 0.5}]]
        via_stack metal1 metal2 $x 1.0
    }

    # ------------------------------------------------------------------------
    # Ports, in the order of cells/tia_core.spice
    # ------------------------------------------------------------------------

    set index 0
    foreach {name layer shape} [list \
        VDD    metal1 [list 0 [expr {$top - 2}] $width $top] \
        VSS    metal1 [list 0 0 $width 2] \
        IBIAS  metal2 [port_at bias_rx IBIAS] \
        VREF   metal3 {} \
        IN     metal2 $in_box \
        OUT    metal2 $foot(OUT) \
        FHI    metal2 $foot(FHI) \
        FLO    metal2 $foot(FLO) \
        SHI    metal2 $foot(SHI) \
        SLO    metal2 $foot(SLO) \
        IB_DAC metal2 [port_at bias_rx IB_DAC] \
        TRIM_A metal3 {} \
        TRIM_B metal3 {}] {
        incr index
        if {$shape eq {}} {
            set x [dict get $line_x $name]
            set shape [list [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] 1.0]
        }
        pin $name $layer {*}$shape $index
    }

    cell_size tia_core $width $top
}

tia_core::draw
if {$core_only} {
    set write_gds 1
    cell_end tia_core
}
