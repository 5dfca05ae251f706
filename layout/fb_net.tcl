# ----------------------------------------------------------------------------
# fb_net.tcl : feedback network leaf, resistor array and range gates
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ============================================================================
# Sizes
# ============================================================================

namespace eval fb_net {
    variable size
    # W is a finger
    #              model               W      L      fingers
    set size(R)   {res_high_po_1p41   1.41   85.63  1} ;# 20.0 kOhm at tt, every unit and dummy
    set size(C0)  {cap_mim_m3_1       33     33     1} ;# low-range Cf, as in the schematic
    set size(C1)  {cap_mim_m3_1       17     17     1} ;# high-range Cf, as in the schematic
    set size(M1)  {nfet_01v8_lvt      20     0.15   1} ;# below 600 Ohm mid-rail at 1.62 V, -40 C
    set size(M2)  {pfet_01v8_lvt      20     0.35   2} ;# 135 Ohm at 1.4 V, slow, cold
    set size(M3)  {nfet_01v8_lvt      20     0.15   1} ;# as M1
    set size(M4)  {pfet_01v8_lvt      20     0.35   2} ;# as M2
    set size(M5)  {nfet_01v8_lvt      4      0.15   1} ;# 2.6 kOhm worst with M6, 2 pF pole above 25 MHz
    set size(M6)  {pfet_01v8_lvt      6      0.35   2} ;# carries the upper half of the range
    set size(M7)  {nfet_01v8_lvt      4      0.15   1} ;# as M5
    set size(M8)  {pfet_01v8_lvt      6      0.35   2} ;# as M6
    set size(M9)  {pfet_01v8          2      0.15   1} ;# 1 ns edges into 60 fF of gate
    set size(M10) {nfet_01v8          1      0.15   1} ;# half the PMOS for equal edges
    set size(M11) {pfet_01v8          2      0.15   1} ;# as M9
    set size(M12) {nfet_01v8          1      0.15   1} ;# as M10
    set size(M13) {pfet_01v8          2      0.15   1} ;# as M9
    set size(M14) {nfet_01v8          1      0.15   1} ;# as M10
    set size(M15) {pfet_01v8          2      0.15   1} ;# as M9
    set size(M16) {nfet_01v8          1      0.15   1} ;# as M10
    set size(M17) {pfet_01v8          1      0.15   1} ;# sense gates are small
    set size(M18) {nfet_01v8          0.5    0.15   1} ;# half the PMOS
    set size(M19) {pfet_01v8          1      0.15   1} ;# as M17
    set size(M20) {nfet_01v8          0.5    0.15   1} ;# as M18
    set size(M21) {pfet_01v8          1      0.15   1} ;# as M17
    set size(M22) {nfet_01v8          0.5    0.15   1} ;# as M18
    set size(M23) {pfet_01v8          1      0.15   1} ;# as M17
    set size(M24) {nfet_01v8          0.5    0.15   1} ;# as M18
}

# ============================================================================
# Drawing helpers
# ============================================================================

namespace eval fb_net {

    proc on_grid {value} {
        return [expr {round($value * 200) / 200.0}]
    }

    # Paint on the 5 nm grid
    proc box5 {layer x1 y1 x2 y2} {
        rect $layer [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    }

    # Via centred on x y, with both metals around it
    proc contact {type x y} {
        switch $type {
            via1 { set cut 0.30; set pad 0.5; set layers {metal1 metal2} }
            via2 { set cut 0.40; set pad 0.6; set layers {metal2 metal3} }
            via3 { set cut 0.40; set pad 0.7; set layers {metal3 metal4} }
        }
        set h [expr {$pad / 2.0}]
        foreach layer $layers {
            box5 $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [expr {$cut / 2.0}]
        box5 $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc wire_x {layer x1 x2 y width} {
        set h [expr {$width / 2.0}]
        box5 $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
    }

    proc wire_y {layer x y1 y2 width} {
        set h [expr {$width / 2.0}]
        box5 $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
    }

    # Tap ring tie, straight onto the ring's local interconnect
    proc tap_tie {x y} {
        box5 metal1 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
        box5 viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # A MOSFET with its outline's lower-left corner at x y and its gate
    # contacted at one end only, top or bottom, so that the strips can leave
    # at the other. The generator's outline runs along the middle of the tap
    # ring, and the wells reach 0.265 um beyond it.
    proc mos {name x y gate_end} {
        variable size
        lassign $size($name) model w l fingers
        if {$gate_end eq "top"} {
            set contacts {topc 1 botc 0}
        } else {
            set contacts {topc 0 botc 1}
        }
        lassign [device $model $name $x $y [list w $w l $l nf $fingers {*}$contacts]] x1 y1 x2 y2
        set bottom [expr {$y1 + 0.265}]
        set top [expr {$y2 - 0.265}]
        if {$gate_end eq "top"} {
            set diff_bottom [expr {$bottom + 0.475}]
        } else {
            set diff_bottom [expr {$bottom + ([string match p* $model] ? 0.835 : 0.785)}]
        }
        set gap [expr {[string match p* $model] ? 0.205 : 0.16}]
        if {$gate_end eq "top"} {
            set gate_y [expr {$diff_bottom + $w + $gap}]
        } else {
            set gate_y [expr {$diff_bottom - $gap - 0.23}]
        }
        dict create cx [expr {($x1 + $x2) / 2.0}] bottom $bottom top $top \
            width [expr {$x2 - $x1 - 0.53}] \
            inner [expr {$l / 2.0 + 0.03}] outer [expr {$l / 2.0 + 0.26}] \
            fingers $fingers pitch [expr {$l + 0.29}] \
            diff_bottom $diff_bottom diff_top [expr {$diff_bottom + $w}] gate_y $gate_y
    }

    # Strip k of a MOSFET, counted from the left, carried on metal1 to
    # height y, with a via there widened outwards on the two outer strips.
    # Returns the via's x.
    proc strip_to {dev k y} {
        set fingers [dict get $dev fingers]
        set centre [expr {[dict get $dev cx] + ($k - $fingers / 2.0) * [dict get $dev pitch]}]
        set a [expr {$centre - 0.115}]
        set b [expr {$centre + 0.115}]
        if {$k == 0} {
            set via_x [expr {$b - 0.25}]
        } elseif {$k == $fingers} {
            set via_x [expr {$a + 0.25}]
        } else {
            set via_x $centre
        }
        if {$y < [dict get $dev diff_bottom]} {
            set end [expr {[dict get $dev diff_bottom] + 0.1}]
        } else {
            set end [expr {[dict get $dev diff_top] - 0.1}]
        }
        box5 metal1 $a [expr {min($y, $end)}] $b [expr {max($y, $end)}]
        contact via1 $via_x $y
        return $via_x
    }

    # Gate contacts joined and widened for a via on the side away from the
    # channel, metal2 from there to height y
    proc gate_to {dev y} {
        set cx [dict get $dev cx]
        set gy [dict get $dev gate_y]
        set reach [expr {([dict get $dev fingers] - 1) * [dict get $dev pitch] / 2.0 + 0.155}]
        box5 metal1 [expr {$cx - $reach}] $gy [expr {$cx + $reach}] [expr {$gy + 0.23}]
        if {$y > $gy} {
            box5 metal1 [expr {$cx - 0.2}] $gy [expr {$cx + 0.2}] [expr {$gy + 0.55}]
            set via_y [expr {$gy + 0.3}]
        } else {
            box5 metal1 [expr {$cx - 0.2}] [expr {$gy - 0.32}] [expr {$cx + 0.2}] [expr {$gy + 0.23}]
            set via_y [expr {$gy - 0.07}]
        }
        contact via1 $cx $via_y
        wire_y metal2 $cx $via_y $y 0.4
    }

    # Moves the selection by dx dy um
    proc shift {dx dy} {
        if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
        if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    }

    # A resistor unit lying along x, lower-left corner at x y
    proc strip {name x y} {
        variable size
        lassign $size(R) model w l
        device $model $name 0 0 [list w $w l $l guard 0]
        select cell $name
        rotate 90
        select cell $name
        set scale [expr {[cif scale out] * 1.0}]
        lassign [box values] x1 y1
        shift [expr {$x - $x1 * $scale}] [expr {$y - $y1 * $scale}]
        select clear
    }

    # Series link between the pads of two neighbouring strips, strip centres
    # y1 above y2, pad from x1 to x2
    proc pad_link {x1 x2 y1 y2} {
        box5 metal1 $x1 [expr {$y2 - 0.605}] $x2 [expr {$y1 + 0.605}]
    }
}
# ============================================================================
# Cell
# ============================================================================

proc fb_net::draw {} {
    variable size

    lassign $size(R) model unit_w unit_l
    lassign $size(C0) model c0_w c0_l
    lassign $size(C1) model c1_w c1_l

    # ========================================================================
    # Floorplan
    # ========================================================================
    # The resistor array along the top under the VSS rail, with IN and both
    # range nodes at its right end. Below it the tracks to the range gates,
    # then from left to right the gates over their wiring, the drivers, and
    # the two capacitors under the array's right end. OUT and the enables
    # reach the bottom right through a channel under the capacitors.

    set rail      2.0
    set ota_x     1.4
    set in_x      100.0

    # Channel rows, lowest first, and their ports in the same order
    set channel_y0 3.0
    set port_x0   104.5
    set index 0
    foreach name {OUT FHI FLO SHI SLO} {
        set row($name)  [expr {$channel_y0 + 0.8 * $index}]
        set port($name) [expr {$port_x0 + 2.0 * $index}]
        incr index
    }

    # A strip is 1.41 um tall at a 1.89 um pitch, its heads 2.16 um long
    # with the metal1 pads inside them. The left end keeps 2.1 um inside
    # the ring for the long links.
    set pitch     1.89
    set ring      0.6
    set ring_x1   3.0
    set strip_x1  [expr {$ring_x1 + $ring + 2.105}]
    set strip_x2  [expr {$strip_x1 + $unit_l + 4.16}]
    set ring_x2   [expr {$strip_x2 + 1.005 + $ring}]
    set pad_left  [list [expr {$strip_x1 + 0.03}] [expr {$strip_x1 + 2.135}]]
    set pad_right [list [expr {$strip_x2 - 2.135}] [expr {$strip_x2 - 0.03}]]
    set head_x    [expr {$strip_x2 - 1.08}]

    # Driver rows: PMOS on the VDD rail, NMOS above, then their VSS row
    set p_row     [expr {$rail + 0.8}]
    set chains_width [expr {3 * 2.2}]
    foreach name {M9 M11 M13 M15 M17 M19 M21 M23} {
        # a MOSFET's outline is L + 1.43 um wide
        set chains_width [expr {$chains_width + [lindex $size($name) 2] + 1.43}]
    }

    # The row heights come from a trial pair, removed again
    set trial(p) [mos M9 0 $p_row top]
    set n_row [expr {[dict get $trial(p) top] + 0.265 + 1.6}]
    set trial(n) [mos M10 0 $n_row bottom]
    set vss_row [expr {[dict get $trial(n) top] + 0.265 + 0.9}]
    foreach name {M9 M10} {
        select cell $name
        delete
    }
    select clear

    # Twelve wiring lanes over the drivers, then the gate row
    set lanes     12
    set lane_y0   [expr {$vss_row + 1.2}]
    set over_y    [expr {$lane_y0 + 0.9 * ($lanes - 1) + 1.5}]
    set gate_y0   [expr {$over_y + 1.2}]

    # ========================================================================
    # Range gates
    # ========================================================================
    # One row: the force pair in PMOS then NMOS, the sense pair likewise,
    # so that OTA_OUT and OUT each span only their own half. The PMOS gates
    # are folded with the range node on the middle strip, between the two
    # gates, so that it never faces the well or the ring on VDD; the two
    # PMOS of a pair share a ring. Each NMOS has a ring of its own, with
    # VSS on metal1 between the two of a pair. Each strip goes up to its
    # track and each gate down to the driver wiring.

    set x [expr {$ota_x + 3.0}]
    foreach {group gap} {{M2 M4} 1.88 M1 0.6 M3 1.88 {M6 M8} 1.88 M5 0.6 M7 0} {
        foreach name $group {
            set dev($name) [mos $name $x $gate_y0 bottom]
            set x [expr {$x + [dict get $dev($name) width]}]
        }
        set x [expr {$x + $gap}]
    }
    set n_right $x
    set gate_top 0.0
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8} {
        set gate_top [expr {max($gate_top, [dict get $dev($name) top])}]
    }

    # Capacitors: C0 under the array's right end, C1 left of it, tops level
    set out_x     [on_grid [expr {$n_right + 3.0}]]
    set chain_x0  [on_grid [expr {$out_x + 1.5}]]
    set lane_x0   [on_grid [expr {$chain_x0 + $chains_width + 2.0}]]
    set vss_x     [expr {$lane_x0 + 6.0 + 1.5}]
    set cap_y     7.0
    set cap_top   [expr {$cap_y + max($c0_l, $c1_l) + 0.4}]
    set c1_x      [expr {$vss_x + 1.0}]
    set c1_right  [expr {$c1_x + $c1_w + 1.86}]
    set c0_x      [expr {$c1_right + 2.0}]
    set c0_right  [expr {$c0_x + $c0_w + 1.86}]
    set width     [expr {max(118.0, ceil($c0_right + 0.5))}]

    # Tracks from the gates up: the shared signal row over the top rings,
    # a shield, the low range (sense, force), a shield, the high range
    # (force, sense). Each range's force and sense tracks leave its last
    # contact separately.
    set track(OTA_OUT)  [expr {max($gate_top + 0.065, $cap_top + 1.9)}]
    set track(OUT)      $track(OTA_OUT)
    set shield_low      [expr {$track(OTA_OUT) + 1.0}]
    set track(LO_FORCE) [expr {$shield_low + 0.9}]
    set track(LO_SENSE) [expr {$shield_low + 1.8}]
    set shield_high     [expr {$shield_low + 2.7}]
    set track(HI_FORCE) [expr {$shield_low + 3.6}]
    set track(HI_SENSE) [expr {$shield_low + 4.5}]

    # Drops from the array's right end, in the order of their rows
    set drop(HI_SENSE) [expr {$head_x - 0.76}]
    set drop(HI_FORCE) [expr {$head_x - 0.06}]
    set drop(LO_SENSE) [expr {$head_x + 0.64}]
    set drop(LO_FORCE) [expr {$head_x + 1.34}]

    set ring_y1   [expr {$track(HI_SENSE) + 0.9}]
    set ring_y2   [expr {$ring_y1 + 2 * $ring + 2.0 + 15 * $pitch + $unit_w}]
    set height    [expr {ceil($ring_y2 + 0.5 + $rail)}]
    for {set k 0} {$k < 16} {incr k} {
        lappend rows [expr {$ring_y2 - $ring - 1.0 - $unit_w / 2.0 - $k * $pitch}]
    }

    # ========================================================================
    # Resistor array
    # ========================================================================
    # Strips are counted from the top; 0 and 15 are dummies. Strips 6 to 9
    # are the low range, 6 in series with 9 and 7 with 8. Strips 1 to 5
    # and 10 to 14 are the high range, from IN at 1 down to 5, across to
    # 10 and down to RNG_HI at 14.

    for {set k 0} {$k < 16} {incr k} {
        set name [expr {$k == 0 || $k == 15 ? "RD$k" : "R$k"}]
        strip $name $strip_x1 [expr {[lindex $rows $k] - $unit_w / 2.0}]
    }

    # Tap ring on VSS, contacted and strapped on metal1 on all four legs
    set inset [expr {$ring / 2.0 - 0.125}]
    foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring}] \
        $ring_x1 [expr {$ring_y2 - $ring}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + $ring}] $ring_y2 \
        [expr {$ring_x2 - $ring}] $ring_y1 $ring_x2 $ring_y2] {
        foreach layer {psubdiff locali metal1} {
            box5 $layer $x1 $y1 $x2 $y2
        }
    }
    foreach {x1 y1 x2 y2} [list \
        [expr {$ring_x1 + 0.6}] [expr {$ring_y1 + $inset}] [expr {$ring_x2 - 0.6}] [expr {$ring_y1 + $ring - $inset}] \
        [expr {$ring_x1 + 0.6}] [expr {$ring_y2 - $ring + $inset}] [expr {$ring_x2 - 0.6}] [expr {$ring_y2 - $inset}] \
        [expr {$ring_x1 + $inset}] [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + $ring - $inset}] [expr {$ring_y2 - 0.6}] \
        [expr {$ring_x2 - $ring + $inset}] [expr {$ring_y1 + 0.6}] [expr {$ring_x2 - $inset}] [expr {$ring_y2 - 0.6}]] {
        box5 psc $x1 $y1 $x2 $y2
        box5 viali $x1 $y1 $x2 $y2
    }
    box5 metal1 $ring_x1 [expr {$ring_y2 - 0.3}] $ring_x2 [expr {$height - $rail + 0.1}]

    # Dummies tied to the ring's top and bottom legs at both ends
    foreach k {0 15} edge [list [expr {$ring_y2 - 0.3}] [expr {$ring_y1 + 0.3}]] {
        set y [lindex $rows $k]
        foreach pad [list $pad_left $pad_right] {
            lassign $pad x1 x2
            box5 metal1 [expr {$x1 + 0.4}] [expr {min($y, $edge)}] [expr {$x1 + 1.2}] [expr {max($y, $edge)}]
        }
    }

    # Series links between neighbouring pads
    foreach k {1 3 7 11 13} {
        pad_link {*}$pad_left [lindex $rows $k] [lindex $rows $k+1]
    }
    foreach k {2 4 6 10 12} {
        pad_link {*}$pad_right [lindex $rows $k] [lindex $rows $k+1]
    }

    # RNG_LO joins strips 8 and 9, widened to the right for its force via
    set lo_y [expr {([lindex $rows 8] + [lindex $rows 9]) / 2.0}]
    pad_link [lindex $pad_right 0] [expr {$drop(LO_FORCE) + 0.25}] [lindex $rows 8] [lindex $rows 9]

    # Low-range link 6 to 9 beside the link 7 to 8, high-range link 5 to
    # 10 outside both
    foreach {a b column} [list 6 9 [expr {$strip_x1 - 0.505}] 5 10 [expr {$strip_x1 - 1.305}]] {
        wire_y metal1 $column [expr {[lindex $rows $a] + 0.2}] [expr {[lindex $rows $b] - 0.2}] 0.4
        foreach k [list $a $b] {
            set y [lindex $rows $k]
            box5 metal1 [expr {$column - 0.2}] [expr {$y - 0.2}] [expr {$strip_x1 + 0.23}] [expr {$y + 0.2}]
        }
    }

    # ========================================================================
    # Range nodes
    # ========================================================================
    # Force and sense each take a via of their own on the node's pad and
    # run down over the heads below it to their rows.

    set rng_hi_strip 14
    set hi_y [lindex $rows $rng_hi_strip]
    foreach name {HI_SENSE HI_FORCE} {
        contact via1 $drop($name) $hi_y
    }
    foreach name {LO_SENSE LO_FORCE} {
        contact via1 $drop($name) $lo_y
    }
    foreach {name from drop_w} [list \
        HI_SENSE $hi_y 0.3   HI_FORCE $hi_y 0.5   LO_SENSE $lo_y 0.3   LO_FORCE $lo_y 0.5] {
        wire_y metal2 $drop($name) $from [expr {$track($name) - 0.2}] $drop_w
    }

    # Low-range bottom plate, straight down from the force drop
    set c0_tab $drop(LO_FORCE)
    wire_y metal2 $c0_tab [expr {$cap_top + 0.7}] $track(LO_FORCE) 0.5
    box5 metal3 [expr {$c0_tab - 0.5}] [expr {$cap_top - 0.2}] [expr {$c0_tab + 0.5}] [expr {$cap_top + 1.5}]
    contact via2 $c0_tab [expr {$cap_top + 1.0}]

    # High-range bottom plate, under the low-range rows on metal1
    set c1_tab [expr {$c1_x + 9.0}]
    contact via1 $c1_tab $track(HI_FORCE)
    wire_y metal1 $c1_tab [expr {$cap_top + 2.0}] $track(HI_FORCE) 0.4
    contact via1 $c1_tab [expr {$cap_top + 2.0}]
    wire_y metal2 $c1_tab [expr {$cap_top + 0.7}] [expr {$cap_top + 2.0}] 0.5
    box5 metal3 [expr {$c1_tab - 0.5}] [expr {$cap_top - 0.2}] [expr {$c1_tab + 0.5}] [expr {$cap_top + 1.5}]
    contact via2 $c1_tab [expr {$cap_top + 1.0}]
    lappend reach(HI_FORCE) $c1_tab

    # ========================================================================
    # Capacitors
    # ========================================================================
    # C1 is mirrored so that both bottom-plate contact strips face outwards
    # and the top plates meet in the gap between them. The generator limits
    # a side to 30 um unless told otherwise.

    set c1_y [expr {$cap_top - $c1_l - 0.4}]
    device cap_mim_m3_1 C1 $c1_x $c1_y [list w $c1_w l $c1_l wmax 100 lmax 100]
    select cell C1
    sideways
    select cell C1
    shift [expr {$c1_x - [lindex [box values] 0] * [cif scale out]}] 0
    select clear
    set c0_y [expr {$cap_top - $c0_l - 0.4}]
    device cap_mim_m3_1 C0 $c0_x $c0_y [list w $c0_w l $c0_l wmax 100 lmax 100]

    set c1_mid [expr {$cap_top - ($c1_l + 0.4) / 2.0}]
    box5 metal4 [expr {$c1_right - 0.6}] [expr {$c1_mid - 2.0}] [expr {$c0_x + 0.9}] [expr {$c1_mid + 2.0}]

    # ========================================================================
    # IN
    # ========================================================================
    # Down the right of the array from the top edge, into the pads of
    # strips 1, 6 and 7 and on to the low-range top plate. The metal3 pad
    # keeps 1.34 um from the capacitor (capm.11).

    set in_y [expr {$cap_top + 2.1}]
    wire_y metal2 $in_x [expr {$in_y - 0.4}] $height 0.8
    foreach y [list [lindex $rows 1] [expr {([lindex $rows 6] + [lindex $rows 7]) / 2.0}]] {
        contact via1 $head_x $y
        wire_x metal2 $head_x $in_x $y 0.5
    }
    set stack_x [expr {$in_x - 1.3}]
    contact via2 $in_x $in_y
    box5 metal3 [expr {$stack_x - 0.5}] [expr {$cap_top + 1.4}] [expr {$in_x + 0.3}] [expr {$in_y + 0.4}]
    contact via3 $stack_x [expr {$cap_top + 1.85}]
    box5 metal4 [expr {$stack_x - 0.4}] [expr {$cap_top - 0.7}] [expr {$stack_x + 0.4}] [expr {$cap_top + 2.2}]

    # ========================================================================
    # Gate strips and tracks
    # ========================================================================
    # One strip to the range node, the others to the signal. The NMOS of
    # a pair turn their range strips towards the VSS bar between them.

    foreach {name signal range strip} {
        M2 OTA_OUT LO_FORCE 1   M4 OTA_OUT HI_FORCE 1   M1 OTA_OUT LO_FORCE 1   M3 OTA_OUT HI_FORCE 0
        M6 OUT     LO_SENSE 1   M8 OUT     HI_SENSE 1   M5 OUT     LO_SENSE 1   M7 OUT     HI_SENSE 0
    } {
        set fingers [dict get $dev($name) fingers]
        for {set k 0} {$k <= $fingers} {incr k} {
            if {$k == $strip} {
                lappend reach($range) [strip_to $dev($name) $k $track($range)]
            } else {
                lappend reach($signal) [strip_to $dev($name) $k $track($signal)]
            }
        }
    }

    wire_x metal2 $ota_x [tcl::mathfunc::max {*}$reach(OTA_OUT)] $track(OTA_OUT) 0.8
    wire_x metal2 [tcl::mathfunc::min {*}$reach(OUT)] [expr {$out_x + 0.4}] $track(OUT) 0.8
    foreach {name track_w} {HI_SENSE 0.4 HI_FORCE 0.5 LO_SENSE 0.4 LO_FORCE 0.5} {
        set from [expr {[tcl::mathfunc::min {*}$reach($name)] - 0.25}]
        wire_x metal2 $from [expr {$drop($name) + 0.15}] $track($name) $track_w
    }

    # VSS shields, tied to the spine right of the driver wiring
    foreach {y to} [list $shield_low [expr {$drop(LO_FORCE) - 0.6}] $shield_high [expr {$drop(LO_SENSE) - 0.5}]] {
        wire_x metal2 [expr {$ota_x + 1.0}] $to $y 0.4
        contact via1 $vss_x $y
    }
    box5 metal1 [expr {$vss_x - 0.3}] [expr {$vss_row - 0.3}] [expr {$vss_x + 0.3}] [expr {$ring_y1 + 0.3}]

    # OUT down to its channel row
    wire_y metal2 $out_x [expr {$row(OUT) - 0.2}] [expr {$track(OUT) + 0.4}] 0.8

    # Force PMOS ring to VDD on its left side
    set vdd_x [expr {$ota_x + 1.5}]
    set tie_y [expr {([dict get $dev(M2) bottom] + [dict get $dev(M2) top]) / 2.0}]
    tap_tie [expr {$ota_x + 3.0}] $tie_y
    wire_x metal1 [expr {$vdd_x - 0.4}] [expr {$ota_x + 3.1}] $tie_y 0.6
    box5 metal1 [expr {$vdd_x - 0.4}] 0 [expr {$vdd_x + 0.4}] [expr {$tie_y + 0.3}]

    # The sense PMOS ring, where M6 and M8 meet, under the force gates to VDD
    set sense_x [expr {[dict get $dev(M6) cx] + [dict get $dev(M6) width] / 2.0}]
    set sense_y [dict get $dev(M6) bottom]
    tap_tie $sense_x $sense_y
    wire_y metal1 $sense_x $over_y $sense_y 0.4
    wire_x metal1 [expr {$vdd_x - 0.4}] [expr {$sense_x + 0.2}] $over_y 0.4

    # NMOS rings to VSS, up to the low shield from the side away from
    # their neighbour
    foreach {name side} {M1 -1 M3 1 M5 -1 M7 1} {
        set ring_x [expr {[dict get $dev($name) cx] + $side * [dict get $dev($name) width] / 2.0}]
        set drop_x [expr {$ring_x + $side * 0.6}]
        set tie_y [expr {[dict get $dev($name) top] - 1.8}]
        tap_tie $ring_x $tie_y
        wire_x metal1 $drop_x $ring_x $tie_y 0.35
        wire_y metal1 $drop_x $tie_y $shield_low 0.3
        contact via1 $drop_x $shield_low
    }

    # VSS bar between the two rings of each NMOS pair
    foreach {left right} {M1 M3 M5 M7} {
        set x1 [expr {[dict get $dev($left) cx] + [dict get $dev($left) width] / 2.0}]
        set x2 [expr {[dict get $dev($right) cx] - [dict get $dev($right) width] / 2.0}]
        set y1 [dict get $dev($left) bottom]
        set y2 [dict get $dev($left) top]
        box5 metal1 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
        foreach x [list $x1 $x2] {
            tap_tie $x [expr {($y1 + $y2) / 2.0}]
        }
    }

    # ========================================================================
    # Gate drivers
    # ========================================================================
    # Four chains of two inverters, PMOS row on the VDD rail under the NMOS
    # row. The first inverter of a chain is on the right and takes the
    # enable; the second, on the left, drives the NMOS gate of its pair.
    # Above them one wiring level on metal1 joins the drivers, the enables
    # and the range gates; the enables drop to their channel rows.

    set lane(FHI) $lane_x0
    set lane(FLO) [expr {$lane_x0 + 2.0}]
    set lane(SHI) [expr {$lane_x0 + 4.0}]
    set lane(SLO) [expr {$lane_x0 + 6.0}]

    set x $chain_x0
    set level 0
    foreach {enable p1 n1 p2 n2 force_p force_n} {
        FLO  M9  M10 M11 M12 M2 M1
        FHI  M13 M14 M15 M16 M4 M3
        SLO  M17 M18 M19 M20 M6 M5
        SHI  M21 M22 M23 M24 M8 M7
    } {
        set d(p2) [mos $p2 $x $p_row top]
        set d(n2) [mos $n2 $x $n_row bottom]
        set x [expr {$x + [dict get $d(p2) width]}]
        set d(p1) [mos $p1 $x $p_row top]
        set d(n1) [mos $n1 $x $n_row bottom]
        set x [expr {$x + [dict get $d(p1) width] + 2.2}]
        set stub_y [expr {([dict get $d(p2) gate_y] + 0.23 + [dict get $d(n2) gate_y]) / 2.0}]

        foreach stage {1 2} {
            set p $d(p$stage)
            set n $d(n$stage)
            set cx [dict get $p cx]

            # gate link, with its landing toward the right
            box5 metal1 [expr {$cx - 0.145}] [dict get $p gate_y] \
                [expr {$cx + 0.145}] [expr {[dict get $n gate_y] + 0.23}]
            wire_x metal1 $cx [expr {$cx + 1.05}] $stub_y 0.4
            contact via1 [expr {$cx + 0.8}] $stub_y

            # sources to the rails
            set a [expr {$cx + [dict get $p inner]}]
            set b [expr {$cx + [dict get $p outer]}]
            box5 metal1 $a 1.0 $b [expr {[dict get $p diff_bottom] + 0.1}]
            box5 metal1 $a [expr {[dict get $n diff_top] - 0.1}] $b $vss_row

            # drains joined on metal2
            set mid_p [expr {([dict get $p diff_bottom] + [dict get $p diff_top]) / 2.0}]
            set mid_n [expr {([dict get $n diff_bottom] + [dict get $n diff_top]) / 2.0}]
            foreach mid [list $mid_p $mid_n] {
                box5 metal1 [expr {$cx - 0.55}] [expr {$mid - 0.2}] [expr {$cx - 0.105}] [expr {$mid + 0.2}]
                contact via1 [expr {$cx - 0.35}] $mid
            }
            set drain($stage) [expr {$cx - 0.35}]
            set drain_end($stage) $mid_p
            set land($stage) [expr {$cx + 0.8}]
        }

        # rings: PMOS down to VDD, NMOS up to the VSS row
        set cx [dict get $d(p2) cx]
        tap_tie [expr {$cx - 0.4}] [dict get $d(p2) bottom]
        box5 metal1 [expr {$cx - 0.6}] 1.0 [expr {$cx - 0.2}] [dict get $d(p2) bottom]
        tap_tie [expr {$cx - 0.4}] [dict get $d(n2) top]
        box5 metal1 [expr {$cx - 0.6}] [dict get $d(n2) top] [expr {$cx - 0.2}] $vss_row

        # first output to the second input
        wire_x metal2 $drain(1) $land(2) $stub_y 0.5

        # enable in, both outputs out to the range gates
        foreach {from to} [list \
            $land(1)  $lane($enable) \
            $drain(1) [dict get $dev($force_p) cx] \
            $drain(2) [dict get $dev($force_n) cx]] {
            set y [expr {$over_y - 1.5 - 0.9 * $level}]
            incr level
            wire_x metal1 $from $to $y 0.4
            contact via1 $from $y
            contact via1 $to $y
            if {$from == $land(1)} {
                wire_y metal2 $from $y $stub_y 0.4
                wire_y metal2 $to [expr {$row($enable) - 0.2}] $y 0.4
                wire_x metal2 $to $port($enable) $row($enable) 0.4
            } elseif {$from == $drain(1)} {
                wire_y metal2 $from $y $drain_end(1) 0.4
                gate_to $dev($force_p) $y
            } else {
                wire_y metal2 $from $y $drain_end(2) 0.4
                gate_to $dev($force_n) $y
            }
        }
    }

    # Driver VSS row to the spine
    wire_x metal1 [expr {$chain_x0 - 0.5}] [expr {$vss_x + 0.3}] $vss_row 0.6

    # ========================================================================
    # Rails and ports
    # ========================================================================

    wire_x metal2 $out_x $port(OUT) $row(OUT) 0.4
    foreach name {OUT FHI FLO SHI SLO} {
        wire_y metal2 $port($name) 0 [expr {$row($name) + 0.2}] 0.4
    }

    # OTA_OUT from the top edge, round the array's left side
    set ota_port_x 5.5
    set jog_y [expr {$height - 1.4}]
    wire_y metal2 $ota_port_x $jog_y $height 0.8
    wire_x metal2 [expr {$ota_x - 0.4}] [expr {$ota_port_x + 0.4}] $jog_y 0.8
    wire_y metal2 $ota_x [expr {$track(OTA_OUT) - 0.4}] $jog_y 0.8

    set top [expr {$height - 1.0}]
    set ports {}
    lappend ports VDD     metal1 [list 0 0 $width $rail]
    lappend ports VSS     metal1 [list 0 [expr {$height - $rail}] $width $height]
    lappend ports IN      metal2 [list [expr {$in_x - 0.4}] $top [expr {$in_x + 0.4}] $height]
    lappend ports OTA_OUT metal2 [list [expr {$ota_port_x - 0.4}] $top [expr {$ota_port_x + 0.4}] $height]
    foreach name {OUT FHI FLO SHI SLO} {
        lappend ports $name metal2 [list [expr {$port($name) - 0.4}] 0 [expr {$port($name) + 0.4}] 1.0]
    }
    pins $ports

    return [list $width $height]
}

cell_begin fb_net
lassign [fb_net::draw] width height
cell_size fb_net $width $height
cell_end fb_net
