# ----------------------------------------------------------------------------
# tia_core.tcl : amplifier core, three leaves and their wiring
# ----------------------------------------------------------------------------

set layout_dir [file dirname [file normalize [info script]]]
set write_gds 0
source [file join $layout_dir common.tcl]
foreach leaf {bias_rx tia_ota fb_net} {
    source [file join $layout_dir $leaf.tcl]
}
set write_gds 1

# ============================================================================
# Floorplan
# ============================================================================
# Leaves sit in one row on a common VSS line. The channels between them carry
# only the nets of their two neighbours, and the core's ports leave through
# the channel below.

set channel    10.0
set below      8.0
set above      4.0
set wire       0.8
set rail       2.0
set strap      3.0

set x 0.0
foreach leaf {bias_rx tia_ota fb_net} {
    set origin($leaf) $x
    lassign $size_of($leaf) width height
    set x [expr {$x + $width + $channel}]
}
set core_width [expr {$x - $channel}]
set core_height 0.0
foreach leaf {bias_rx tia_ota fb_net} {
    set core_height [expr {max($core_height, [lindex $size_of($leaf) 1])}]
}

# Port box of a leaf in core coordinates
proc port_of {leaf port} {
    global port_box origin
    lassign $port_box($leaf,$port) x1 y1 x2 y2
    set dx $origin($leaf)
    return [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

proc centre_y {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc centre_x {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Horizontal and vertical metal segments of width $wire
proc run_x {layer x1 x2 y} {
    global wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc run_y {layer x y1 y2} {
    global wire
    set half [expr {$wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Metal2 from a right-edge port of one leaf to a left-edge port of the next,
# with its vertical jog at x_jog
proc link {from from_port to to_port x_jog} {
    set a [port_of $from $from_port]
    set b [port_of $to $to_port]
    set ya [centre_y $a]
    set yb [centre_y $b]
    run_x metal2 [lindex $a 0] $x_jog $ya
    run_y metal2 $x_jog $ya $yb
    run_x metal2 $x_jog [lindex $b 2] $yb
}

# A bottom-edge port taken down to the core's lower edge and labelled there
proc drop {leaf port name index} {
    global below wire
    set box [port_of $leaf $port]
    set x [centre_x $box]
    set half [expr {$wire / 2.0}]
    run_y metal2 $x [lindex $box 3] [expr {-$below + $half}]
    pin $name metal2 [expr {$x - $half}] [expr {-$below}] [expr {$x + $half}] \
        [expr {-$below + 2 * $wire}] $index
}

# ============================================================================
# Core cell
# ============================================================================

cell_begin tia_core

foreach leaf {bias_rx tia_ota fb_net} {
    box $origin($leaf)um 0um $origin($leaf)um 0um
    getcell $leaf child 0 0
}

# ============================================================================
# Supplies
# ============================================================================
# VSS: the leaves' bottom rails are joined across the channels. VDD: each
# leaf's top rail is strapped at both ends up to one bus above the tallest
# leaf.

set vdd_bottom [expr {$core_height + $above}]
set vdd_top    [expr {$vdd_bottom + $rail}]
rect metal1 0 0 $core_width $rail
pin VSS metal1 0 0 $rail $rail 2
rect metal1 0 $vdd_bottom $core_width $vdd_top
pin VDD metal1 0 $vdd_bottom $rail $vdd_top 1
foreach leaf {bias_rx tia_ota fb_net} {
    lassign $size_of($leaf) width height
    set x1 $origin($leaf)
    set x2 [expr {$x1 + $width}]
    foreach x [list $x1 [expr {$x2 - $strap}]] {
        rect metal1 $x [expr {$height - $rail}] [expr {$x + $strap}] $vdd_bottom
    }
}

# ============================================================================
# Wiring between the leaves
# ============================================================================
# IN runs below OTA_OUT in the OTA to feedback channel, each jog at its own
# side of the channel, so the two never run side by side.

set bias_right [expr {$origin(bias_rx) + [lindex $size_of(bias_rx) 0]}]
set ota_right  [expr {$origin(tia_ota) + [lindex $size_of(tia_ota) 0]}]

link bias_rx IB_OTA tia_ota IB [expr {$bias_right + $channel / 2.0}]

set in_top [expr {max([centre_y [port_of tia_ota INN]], [centre_y [port_of fb_net IN]])}]
set out_bottom [expr {min([centre_y [port_of tia_ota OUT]], [centre_y [port_of fb_net OTA_OUT]])}]
if {$out_bottom - $in_top < 10.0} {
    error "IN and OTA_OUT come within 10 um in the channel"
}
link tia_ota INN fb_net IN [expr {$ota_right + 2.5}]
link tia_ota OUT fb_net OTA_OUT [expr {$ota_right + $channel - 2.5}]

# IN is labelled on its own jog
set in_box [port_of fb_net IN]
set in_x [expr {$ota_right + 2.5}]
set in_y [centre_y $in_box]
pin IN metal2 [expr {$in_x - $wire / 2.0}] [expr {$in_y - $wire / 2.0}] \
    [expr {$in_x + $wire / 2.0}] [expr {$in_y + $wire / 2.0}] 5

# ============================================================================
# Ports through the channel below
# ============================================================================

drop bias_rx IBIAS  IBIAS  3
drop tia_ota INP    VREF   4
drop fb_net  OUT    OUT    6
drop fb_net  FHI    FHI    7
drop fb_net  FLO    FLO    8
drop fb_net  SHI    SHI    9
drop fb_net  SLO    SLO    10
drop bias_rx IB_DAC IB_DAC 11
drop tia_ota TRIM_A TRIM_A 12
drop tia_ota TRIM_B TRIM_B 13

cell_size tia_core $core_width $vdd_top
cell_end tia_core
