# ----------------------------------------------------------------------------
# common.tcl : shared drawing procedures of the core layout
# ----------------------------------------------------------------------------
# Coordinates are in um, lower-left origin of the cell being drawn. Devices
# come from the kit's generators, the rest is boxes of paint.

set layout_root [file dirname [file normalize [info script]]]
set project_root [file dirname $layout_root]
set build_gds [file join $project_root build gds]
file mkdir $build_gds

if {![info exists write_gds]} {
    set write_gds 1
}

snap internal
drc off

# ============================================================================
# Cells
# ============================================================================

proc cell_begin {name} {
    global current_cell
    set current_cell $name
    load $name -silent
    select top cell
    erase *
    select clear
}

# Writes the GDS into build/gds; the cell stays in memory under its own name
# for the level above. Magic drops the resistor marker (rpm) of a generated
# resistor from every GDS written after the first one in a session, so the
# core session sets write_gds to 0 and writes only tia_core.
proc cell_end {name} {
    global build_gds write_gds
    load $name -silent
    select top cell
    if {$write_gds} {
        gds write [file join $build_gds $name.gds]
    }
}

# ============================================================================
# Paint, contacts and ports
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A labelled port on metal; index gives the port order. The box is kept in
# port_box(CELL,NAME) for the level above.
proc pin {name layer x1 y1 x2 y2 index} {
    global current_cell port_box
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    set port_box($current_cell,$name) [list $x1 $y1 $x2 $y2]
}

# Ports from a list of name, layer and box, numbered in list order, each box
# put on the 5 nm grid
proc pins {ports} {
    set index 0
    foreach {name layer box} $ports {
        set box [lmap value $box {expr {round($value * 200) / 200.0}}]
        pin $name $layer {*}$box [incr index]
    }
}

# Cell outline for the level above, in um
proc cell_size {name width height} {
    global size_of
    set size_of($name) [list $width $height]
}

# ============================================================================
# Devices from the kit's generators
# ============================================================================

# Places device MODEL (without the sky130_fd_pr__ prefix) with its lower-left
# corner at x y, and returns the instance's bounding box in um
proc device {model name x y parameters} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    select cell $name
    set values [box values]
    set scale [expr {[cif scale out] * 1.0}]
    set bbox {}
    foreach value $values {
        lappend bbox [expr {$value * $scale}]
    }
    select clear
    return $bbox
}

# ============================================================================
# Placement and wiring of leaves in a level above
# ============================================================================

# Places LEAF with its outline's lower-left corner at x y, flipped left to
# right when sideways is 1, and keeps the transform for port_at
proc place {leaf x y {sideways 0}} {
    global size_of placement
    box ${x}um ${y}um ${x}um ${y}um
    set instance [getcell $leaf child 0 0]
    if {$sideways} {
        select cell $instance
        sideways
        select clear
    }
    set placement($leaf) [list $x $y {*}$size_of($leaf) $sideways]
    return $instance
}

# Port box of a placed leaf in the coordinates of the level above
proc port_at {leaf port} {
    global port_box placement
    lassign $placement($leaf) x y width height sideways
    lassign $port_box($leaf,$port) x1 y1 x2 y2
    if {$sideways} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc centre_of {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Orthogonal path through the points x0 y0 x1 y1 ..., each segment width
# wide with its ends grown by half the width, so that corners close
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via between two metals centred on x y, with a pad on every metal between
proc via_stack {from to x y} {
    set order {metal1 metal2 metal3 metal4 metal5}
    set cuts  {via1 via2 via3 via4}
    set sizes {via1 {0.30 0.50} via2 {0.40 0.60} via3 {0.40 0.70} via4 {1.20 1.60}}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set level $first} {$level < $last} {incr level} {
        set cut [lindex $cuts $level]
        lassign [dict get $sizes $cut] size pad
        set h [expr {$pad / 2.0}]
        foreach metal [lrange $order $level [expr {$level + 1}]] {
            rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {$size / 2.0}]
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
