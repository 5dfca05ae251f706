# ----------------------------------------------------------------------------
# tia_channel.tcl : whole channel, core over the trim DAC
# ----------------------------------------------------------------------------

set layout_dir [file dirname [file normalize [info script]]]
set core_only 0
source [file join $layout_dir tia_core.tcl]
source [file join $layout_dir trim_dac.tcl]

namespace eval tia_channel {}

# ============================================================================
# Floorplan
# ============================================================================
# The DAC sits under the core, between the core's left line VREF and the
# right channel, which carries OUT, the range enables and IBIAS down to the
# lower edge. The gap between them turns the trim nodes and IB_DAC onto the
# DAC's upper ports: turns on met3, drops on met2.

set tia_channel::gap  6.0
set tia_channel::wire 0.3

# Port box at the lower edge on a line at x
proc tia_channel::foot {x} {
    variable wire
    set half [expr {$wire / 2.0}]
    return [list [expr {$x - $half}] 0 [expr {$x + $half}] 1.0]
}

proc tia_channel::draw {} {
    global size_of
    variable gap
    variable wire
    lassign $size_of(trim_dac) dac_width dac_height
    lassign $size_of(tia_core) width core_height
    set core_y [expr {$dac_height + $gap}]
    set top [expr {$core_y + $core_height}]

    cell_begin tia_channel
    place tia_core 0 $core_y

    # Right channel lines come down from the core's lower edge
    set lines {}
    foreach port {OUT FHI FLO SHI SLO} {
        lassign [port_at tia_core $port] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        dict set lines $port $x
    }
    set first [tcl::mathfunc::min {*}[dict values $lines]]
    set last [tcl::mathfunc::max {*}[dict values $lines]]
    set ibias_x [expr {$last + 1.0}]
    if {$ibias_x > $width - 1.6} {
        set ibias_x [expr {$first - 1.0}]
    }
    set right [expr {min($first, $ibias_x) - 1.0}]
    set dac_x [expr {$right - $dac_width}]
    if {$dac_x < 1.2} {
        error "trim_dac of $dac_width um does not fit between VREF and the right channel"
    }
    place trim_dac $dac_x 0

    # ------------------------------------------------------------------------
    # Supplies
    # ------------------------------------------------------------------------
    # VSS: the DAC's lower rail up the met5 strap on the right edge. VDD: the
    # DAC's upper rail up the met4 strap on the left edge.

    rect metal1 0 0 $width 2
    rect metal1 0 [expr {$dac_height - 2}] $width [expr {$dac_height + 1.0}]
    set strap [expr {$width - 1.0}]
    path metal5 1.6 [list $strap 1.0 $strap [expr {$core_y + 1.0}]]
    via_stack metal1 metal5 $strap 1.0
    set band [expr {$core_y + [lindex $size_of(bias_rx) 1] - 1.0}]
    path metal4 0.8 [list 3.5 [expr {$dac_height - 0.5}] 0.6 [expr {$dac_height - 0.5}] 0.6 $band]
    via_stack metal1 metal4 3.5 [expr {$dac_height - 0.5}]

    # ------------------------------------------------------------------------
    # Lines through the gap
    # ------------------------------------------------------------------------

    # Trim nodes, the right one on the upper track
    foreach {port dac_port track} {TRIM_A OUT_A 1.0 TRIM_B OUT_B 2.0} {
        lassign [centre_of [port_at tia_core $port]] x
        lassign [port_at trim_dac $dac_port] u1 v1 u2 v2
        set u [expr {($u1 + $u2) / 2.0}]
        set y [expr {$core_y - $track}]
        path metal3 $wire [list $x $core_y $x $y $u $y]
        via_stack metal2 metal3 $u $y
        path metal2 $wire [list $u $y $u $v1]
    }

    # IB_DAC and IBIAS: drop on met2, turn on met3, drop again on met2
    foreach {port to track} [list IB_DAC trim_dac 3.5 IBIAS {} 4.5] {
        lassign [centre_of [port_at tia_core $port]] x
        set y [expr {$core_y - $track}]
        if {$to eq ""} {
            set u $ibias_x
            set v 0
        } else {
            lassign [port_at trim_dac IREF] u1 v1 u2 v2
            set u [expr {($u1 + $u2) / 2.0}]
            set v $v1
        }
        path metal2 $wire [list $x $core_y $x $y]
        via_stack metal2 metal3 $x $y
        path metal3 $wire [list $x $y $u $y]
        via_stack metal2 metal3 $u $y
        path metal2 $wire [list $u $y $u $v]
    }

    # VREF straight down the left edge, the right channel straight down
    # with VSS shields between its lines, as in the core
    lassign [centre_of [port_at tia_core VREF]] x
    path metal3 $wire [list $x $core_y $x 0]
    set vref_x $x
    dict for {port x} $lines {
        path metal2 $wire [list $x $core_y $x 0]
    }
    set order [lsort -real [dict values $lines]]
    foreach left [lrange $order 0 end-1] right [lrange $order 1 end] {
        set x [expr {($left + $right) / 2.0}]
        path metal2 $wire [list $x 1.0 $x [expr {$core_y + 1.0}]]
        via_stack metal1 metal2 $x 1.0
    }

    # ------------------------------------------------------------------------
    # Ports, in the order of cells/tia_channel.spice
    # ------------------------------------------------------------------------

    set ports [list \
        VDD   metal1 [list 0 [expr {$top - 2}] $width $top] \
        VSS   metal1 [list 0 0 $width 2] \
        IBIAS metal2 [tia_channel::foot $ibias_x] \
        VREF  metal3 [tia_channel::foot $vref_x] \
        IN    metal2 [port_at tia_core IN]]
    foreach port {OUT FHI FLO SHI SLO} {
        lappend ports $port metal2 [tia_channel::foot [dict get $lines $port]]
    }
    foreach bit {4 3 2 1 0} {
        lappend ports TRIM$bit metal2 [port_at trim_dac TRIM$bit]
    }
    set index 0
    foreach {name layer box} $ports {
        pin $name $layer {*}$box [incr index]
    }

    cell_size tia_channel $width $top
}

tia_channel::draw
set write_gds 1
cell_end tia_channel
