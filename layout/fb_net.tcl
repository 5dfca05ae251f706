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
            set diff_bottom [expr {$bottom + 0.835}]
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

    # Gate contacts joined and widened for a via, metal2 from there to
    # height y
    proc gate_to {dev y} {
        set cx [dict get $dev cx]
        set gy [dict get $dev gate_y]
        set reach [expr {([dict get $dev fingers] - 1) * [dict get $dev pitch] / 2.0 + 0.155}]
        box5 metal1 [expr {$cx - $reach}] $gy [expr {$cx + $reach}] [expr {$gy + 0.23}]
        box5 metal1 [expr {$cx - 0.2}] $gy [expr {$cx + 0.2}] [expr {$gy + 0.55}]
        contact via1 $cx [expr {$gy + 0.3}]
        wire_y metal2 $cx [expr {$gy + 0.3}] $y 0.4
    }

    # Series link between the pads of two neighbouring strips
    proc pad_link {x1 x2 y1 y2} {
        box5 metal1 [expr {$x1 + 0.605}] $y1 [expr {$x2 - 0.605}] $y2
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
    # Capacitors along the bottom, the resistor array above the low-range
    # one, the range gates right of the array, the drivers top right.

    # The bottom plate reaches 0.2 um past the MIM on three sides and
    # 1.66 um on the side of its contact strip.
    set rail      2.0
    set cap_y     3.0
    set c0_x      4.0
    set c0_right  [expr {$c0_x + $c0_w + 1.86}]
    set c1_x      [expr {$c0_right + 2.0}]
    set c1_right  [expr {$c1_x + $c1_w + 1.86}]
    set cap_top   [expr {$cap_y + max($c0_l, $c1_l) + 0.4}]

    # A strip is its body, 0.16 um shorter than L, with a 2.16 um contact
    # head at each end; the metal1 pads sit inside the heads.
    set pitch     1.89
    set ring      0.6
    set ring_x1   4.0
    set body      [expr {($unit_l - 0.16) / 2.0}]
    set head      [expr {$body + 2.16}]
    set centre_y  [expr {$cap_top + 8.33 + $head + 1.605}]
    set strips {}
    for {set k 0} {$k < 16} {incr k} {
        lappend strips [expr {$ring_x1 + $ring + 1.0 + $unit_w / 2.0 + $k * $pitch}]
    }
    set ring_x2   [expr {[lindex $strips 15] + $unit_w / 2.0 + 1.0 + $ring}]
    set ring_y1   [expr {$centre_y - $head - 1.605}]
    set ring_y2   [expr {$centre_y + $head + 2.705}]
    set pad_low   [expr {$centre_y - $body - 2.13}]
    set pad_high  [expr {$centre_y - $body - 0.025}]
    set top_low   [expr {$centre_y + $body + 0.025}]
    set top_high  [expr {$centre_y + $body + 2.13}]

    # IN, then the tracks under the range gates from the bottom up. A range
    # node floats in the other range and passes whatever reaches it on to
    # IN through its Cf, so each lies between two VSS shields, away from
    # OTA_OUT and OUT. These two share one track, end to end, laid over the
    # bottom rings of the gates, so that a range strip runs beside a signal
    # strip only inside its gate. ota_x sets the left end of the row so
    # that its right end, and with it OUT and the enables, stays where the
    # core takes them.
    set in_y      [expr {$cap_top + 2.1}]
    set track(RNG_HI)  [expr {$cap_top + 5.83}]
    set shield_low     [expr {$cap_top + 6.73}]
    set track(RNG_LO)  [expr {$cap_top + 7.63}]
    set shield_high    [expr {$cap_top + 8.53}]
    set gate_y0   [expr {$cap_top + 10.83}]
    set track(OTA_OUT) [expr {$gate_y0 + 0.2}]
    set track(OUT)     $track(OTA_OUT)
    set ota_x     41.06

    set height    [expr {ceil($ring_y2 + 3.9)}]
    set ota_y     [expr {$height - 3.0}]

    # ========================================================================
    # Resistor array
    # ========================================================================
    # Strips 0 and 15 are dummies. Strips 6 to 9 are the low range, 6 in
    # series with 9 and 7 with 8. Strips 1 to 5 and 10 to 14 are the high
    # range, from IN at 5 out to 1, across to 14 and back to RNG_HI at 10.

    for {set k 0} {$k < 16} {incr k} {
        set name [expr {$k == 0 || $k == 15 ? "RD$k" : "R$k"}]
        device res_high_po_1p41 $name [expr {[lindex $strips $k] - $unit_w / 2.0}] \
            [expr {$centre_y - $head}] [list w $unit_w l $unit_l guard 0]
    }

    # Tap ring on VSS. Only its top and bottom are contacted, so that the
    # ties on its sides land on bare local interconnect.
    foreach layer {psubdiff locali} {
        box5 $layer $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring}]
        box5 $layer $ring_x1 [expr {$ring_y2 - $ring}] $ring_x2 $ring_y2
        box5 $layer $ring_x1 $ring_y1 [expr {$ring_x1 + $ring}] $ring_y2
        box5 $layer [expr {$ring_x2 - $ring}] $ring_y1 $ring_x2 $ring_y2
    }
    set inset [expr {$ring / 2.0 - 0.125}]
    box5 psc [expr {$ring_x1 + 0.6}] [expr {$ring_y1 + $inset}] \
        [expr {$ring_x2 - 0.6}] [expr {$ring_y1 + $ring - $inset}]
    box5 psc [expr {$ring_x1 + 0.6}] [expr {$ring_y2 - $ring + $inset}] \
        [expr {$ring_x2 - 0.6}] [expr {$ring_y2 - $inset}]

    set ring_left  [expr {$ring_x1 + $ring / 2.0}]
    set ring_right [expr {$ring_x2 - $ring / 2.0}]
    set ring_low   [expr {$ring_y1 + $ring / 2.0}]
    tap_tie $ring_left $ring_low
    wire_x metal1 1.4 $ring_left $ring_low 0.6
    box5 metal1 1.4 0 2.0 [expr {$ring_low + 0.3}]

    # Dummies tied to the ring at both ends
    foreach k {0 15} ring_x [list $ring_left $ring_right] {
        foreach y [list [expr {($pad_low + $pad_high) / 2.0}] [expr {($top_low + $top_high) / 2.0}]] {
            tap_tie $ring_x $y
            wire_x metal1 $ring_x [lindex $strips $k] $y 0.8
        }
    }

    # Series links between neighbouring pads
    foreach k {2 4 7 10 12} {
        pad_link [lindex $strips $k] [lindex $strips $k+1] $top_low $top_high
    }
    foreach k {1 3 11 13} {
        pad_link [lindex $strips $k] [lindex $strips $k+1] $pad_low $pad_high
    }

    # Low-range link 6 to 9 over the link 7 to 8, high-range link 1 to 14
    # above both
    foreach {a b row} [list 6 9 [expr {$top_high + 0.535}] 1 14 [expr {$top_high + 1.335}]] {
        wire_x metal1 [expr {[lindex $strips $a] - 0.2}] [expr {[lindex $strips $b] + 0.2}] $row 0.4
        foreach k [list $a $b] {
            set x [lindex $strips $k]
            box5 metal1 [expr {$x - 0.2}] [expr {$top_high - 0.2}] [expr {$x + 0.2}] [expr {$row + 0.2}]
        }
    }

    # IN on strips 5 to 7, RNG_LO on 8 and 9, RNG_HI on 10
    foreach k {5 6 8} {
        pad_link [lindex $strips $k] [lindex $strips $k+1] $pad_low $pad_high
    }

    # ========================================================================
    # Capacitors
    # ========================================================================
    # The low-range capacitor is mirrored so that both bottom-plate contact
    # strips face outwards and the top plates meet in the gap between them.
    # The generator limits a side to 30 um unless told otherwise.

    device cap_mim_m3_1 C0 $c0_x $cap_y [list w $c0_w l $c0_l wmax 100 lmax 100]
    select cell C0
    sideways
    select cell C0
    set shift [expr {$c0_x - [lindex [box values] 0] * [cif scale out]}]
    move e ${shift}um
    select clear
    device cap_mim_m3_1 C1 $c1_x $cap_y [list w $c1_w l $c1_l wmax 100 lmax 100]

    set c1_mid [expr {$cap_y + ($c1_l + 0.4) / 2.0}]
    box5 metal4 [expr {$c0_right - 0.6}] [expr {$c1_mid - 2.0}] [expr {$c1_x + 0.9}] [expr {$c1_mid + 2.0}]

    # ========================================================================
    # IN
    # ========================================================================
    # From strip 6 straight down to the low-range top plate and out to the
    # left edge, crossed only by the ring's VSS tie. The metal3 pad keeps
    # 1.34 um from the capacitor (capm.11).

    set in_x [lindex $strips 6]
    box5 metal1 [expr {$in_x - 0.3}] [expr {$in_y - 0.3}] [expr {$in_x + 0.3}] [expr {$pad_low + 0.3}]
    contact via1 $in_x $in_y
    wire_x metal2 0 [expr {$in_x + 0.25}] $in_y 0.8
    set stack_x [expr {$in_x - 2.6}]
    contact via2 [expr {$stack_x + 1.3}] $in_y
    box5 metal3 [expr {$stack_x - 0.5}] [expr {$cap_top + 1.4}] [expr {$stack_x + 1.7}] [expr {$in_y + 0.4}]
    contact via3 $stack_x [expr {$cap_top + 1.85}]
    box5 metal4 [expr {$stack_x - 0.4}] [expr {$cap_top - 0.7}] [expr {$stack_x + 0.4}] [expr {$cap_top + 2.2}]

    # ========================================================================
    # Range nodes
    # ========================================================================

    set lo_x [expr {([lindex $strips 8] + [lindex $strips 9]) / 2.0}]
    box5 metal1 [expr {$lo_x - 0.29}] [expr {$track(RNG_LO) - 0.3}] [expr {$lo_x + 0.29}] [expr {$pad_low + 0.3}]
    contact via1 $lo_x $track(RNG_LO)
    wire_y metal2 $lo_x [expr {$cap_top + 1.0}] $track(RNG_LO) 0.74
    box5 metal3 [expr {$lo_x - 0.5}] [expr {$cap_top - 0.2}] [expr {$lo_x + 0.5}] [expr {$cap_top + 1.8}]
    contact via2 $lo_x [expr {$cap_top + 1.3}]

    set hi_x [lindex $strips 10]
    box5 metal1 [expr {$hi_x - 0.3}] [expr {$track(RNG_HI) - 0.3}] [expr {$hi_x + 0.3}] [expr {$pad_low + 0.3}]
    contact via1 $hi_x $track(RNG_HI)

    # ========================================================================
    # Range gates
    # ========================================================================
    # One row: the force pair in PMOS then NMOS, the sense pair likewise,
    # so that OTA_OUT and OUT each span only their own half. The PMOS gates
    # are folded with the range node on the middle strip, between the two
    # gates, so that it never faces the well or the ring on VDD; the two
    # PMOS of a pair share a ring. Each NMOS has a ring of its own, with
    # VSS on metal1 between the two of a pair. Each strip goes down to its
    # track and each gate up to the driver wiring.

    set x [expr {$ota_x + 3.0}]
    foreach {group gap} {{M2 M4} 1.88 M1 0.6 M3 1.88 {M6 M8} 1.88 M5 0.6 M7 0} {
        foreach name $group {
            set dev($name) [mos $name $x $gate_y0 top]
            set x [expr {$x + [dict get $dev($name) width]}]
        }
        set x [expr {$x + $gap}]
    }
    set n_right $x

    # OUT, the drivers and the enable lanes right of the gates and of C1
    set right_of  [expr {max($c1_right, $n_right)}]
    set out_x     [on_grid [expr {$right_of + 3.0}]]
    set chain_x0  [on_grid [expr {$out_x + 1.5}]]
    set chains_width [expr {3 * 2.2}]
    foreach name {M9 M11 M13 M15 M17 M19 M21 M23} {
        # a MOSFET's outline is L + 1.43 um wide
        set chains_width [expr {$chains_width + [lindex $size($name) 2] + 1.43}]
    }
    set lane_x0   [on_grid [expr {$chain_x0 + $chains_width + 2.0}]]
    set width     [expr {ceil($lane_x0 + 8.3)}]

    # One strip to the range node, the others to the signal. The NMOS of
    # a pair turn their range strips towards the VSS bar between them,
    # which keeps the range node of M3 off the sense PMOS well and the OUT
    # via of M7 clear of the bar.
    foreach {name signal range strip} {
        M2 OTA_OUT RNG_LO 1   M4 OTA_OUT RNG_HI 1   M1 OTA_OUT RNG_LO 1   M3 OTA_OUT RNG_HI 0
        M6 OUT     RNG_LO 1   M8 OUT     RNG_HI 1   M5 OUT     RNG_LO 1   M7 OUT     RNG_HI 0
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
    wire_x metal2 [tcl::mathfunc::min {*}$reach(OUT)] [expr {$out_x + 0.5}] $track(OUT) 0.8
    wire_x metal2 [expr {$lo_x - 0.37}] [expr {[tcl::mathfunc::max {*}$reach(RNG_LO)] + 0.25}] $track(RNG_LO) 0.4

    # High-range bottom plate, straight down from its track
    set c1_tab [expr {$c1_right - 2.6}]
    lappend reach(RNG_HI) $c1_tab
    wire_x metal2 [expr {$hi_x - 0.25}] [expr {[tcl::mathfunc::max {*}$reach(RNG_HI)] + 0.25}] $track(RNG_HI) 0.4
    wire_y metal2 $c1_tab [expr {$cap_y + $c1_l + 1.2}] $track(RNG_HI) 0.8
    box5 metal3 [expr {$c1_tab - 0.5}] [expr {$cap_y + $c1_l + 0.2}] [expr {$c1_tab + 0.5}] [expr {$cap_y + $c1_l + 1.9}]
    contact via2 $c1_tab [expr {$cap_y + $c1_l + 1.4}]

    # VSS shields, tied to the bar down the right side
    set vss_x [expr {$right_of + 0.8}]
    foreach {y from} [list $shield_low [expr {$hi_x - 1.0}] $shield_high [expr {$ota_x - 1.0}]] {
        wire_x metal2 $from $vss_x $y 0.4
        contact via1 $vss_x $y
    }

    # OTA_OUT from the left edge along the top
    wire_x metal2 0 $ota_x $ota_y 0.8
    wire_y metal2 $ota_x $track(OTA_OUT) $ota_y 0.8

    # Force PMOS ring to VDD on its left side
    set vdd_x [expr {$ota_x + 1.5}]
    set tie_y [expr {([dict get $dev(M2) bottom] + [dict get $dev(M2) top]) / 2.0}]
    tap_tie [expr {$ota_x + 3.0}] $tie_y
    wire_x metal1 [expr {$vdd_x - 0.4}] [expr {$ota_x + 3.1}] $tie_y 0.6
    box5 metal1 [expr {$vdd_x - 0.4}] [expr {$tie_y - 0.3}] [expr {$vdd_x + 0.4}] $height

    # The sense PMOS ring, where M6 and M8 meet, over the force gates to VDD
    set sense_x [expr {[dict get $dev(M6) cx] + [dict get $dev(M6) width] / 2.0}]
    set sense_y [dict get $dev(M6) top]
    set over_y  [expr {max([dict get $dev(M2) top], [dict get $dev(M1) top]) + 1.2}]
    tap_tie $sense_x $sense_y
    wire_y metal1 $sense_x $sense_y $over_y 0.4
    wire_x metal1 [expr {$vdd_x - 0.4}] [expr {$sense_x + 0.2}] $over_y 0.4

    # NMOS rings to VSS, M1, M3 and M5 down to the upper shield from the
    # side away from their neighbour, M7 on its right side to the bar
    set tie_y [expr {$gate_y0 + 1.8}]
    foreach {name side} {M1 -1 M3 1 M5 -1} {
        set ring_x [expr {[dict get $dev($name) cx] + $side * [dict get $dev($name) width] / 2.0}]
        set drop_x [expr {$ring_x + $side * 0.6}]
        tap_tie $ring_x $tie_y
        wire_x metal1 $drop_x $ring_x $tie_y 0.35
        wire_y metal1 $drop_x $shield_high $tie_y 0.3
        contact via1 $drop_x $shield_high
    }

    tap_tie $n_right $tie_y
    wire_x metal1 [expr {$n_right - 0.1}] [expr {$vss_x + 0.3}] $tie_y 0.6
    box5 metal1 [expr {$vss_x - 0.3}] 0 [expr {$vss_x + 0.3}] [expr {$tie_y + 0.3}]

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
    # Four chains of two inverters, PMOS row over NMOS row. The first
    # inverter of a chain is on the right and takes the enable; the second,
    # on the left, drives the NMOS gate of its pair. Below them one wiring
    # level on metal1 joins the drivers, the enables and the range gates.

    set p_row     [expr {$height - $rail - 0.8 - 3.31}]
    set n_row     [expr {$p_row - 1.6 - 2.26}]
    set stub_y    [expr {$p_row - 0.8}]
    set vss_row   [expr {$n_row - 0.9}]
    set wiring_y0 [expr {$over_y + 1.5}]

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
        set d(p2) [mos $p2 $x $p_row bottom]
        set d(n2) [mos $n2 $x $n_row top]
        set x [expr {$x + [dict get $d(p2) width]}]
        set d(p1) [mos $p1 $x $p_row bottom]
        set d(n1) [mos $n1 $x $n_row top]
        set x [expr {$x + [dict get $d(p1) width] + 2.2}]

        foreach stage {1 2} {
            set p $d(p$stage)
            set n $d(n$stage)
            set cx [dict get $p cx]

            # gate link, with its landing toward the right
            box5 metal1 [expr {$cx - 0.145}] [dict get $n gate_y] \
                [expr {$cx + 0.145}] [expr {[dict get $p gate_y] + 0.23}]
            wire_x metal1 $cx [expr {$cx + 1.05}] $stub_y 0.4
            contact via1 [expr {$cx + 0.8}] $stub_y

            # sources to the rails
            set a [expr {$cx + [dict get $p inner]}]
            set b [expr {$cx + [dict get $p outer]}]
            box5 metal1 $a [expr {[dict get $p diff_top] - 0.1}] $b [expr {$height - 1.0}]
            box5 metal1 $a $vss_row $b [expr {[dict get $n diff_bottom] + 0.1}]

            # drains joined on metal2
            set mid_p [expr {([dict get $p diff_bottom] + [dict get $p diff_top]) / 2.0}]
            set mid_n [expr {([dict get $n diff_bottom] + [dict get $n diff_top]) / 2.0}]
            foreach mid [list $mid_p $mid_n] {
                box5 metal1 [expr {$cx - 0.55}] [expr {$mid - 0.2}] [expr {$cx - 0.105}] [expr {$mid + 0.2}]
                contact via1 [expr {$cx - 0.35}] $mid
            }
            set drain($stage) [expr {$cx - 0.35}]
            set drain_top($stage) $mid_p
            set land($stage) [expr {$cx + 0.8}]
        }

        # rings: PMOS up to VDD, NMOS down to the VSS row
        set cx [dict get $d(p2) cx]
        tap_tie [expr {$cx - 0.4}] [dict get $d(p2) top]
        box5 metal1 [expr {$cx - 0.6}] [dict get $d(p2) top] [expr {$cx - 0.2}] [expr {$height - 1.0}]
        tap_tie [expr {$cx - 0.4}] [dict get $d(n2) bottom]
        box5 metal1 [expr {$cx - 0.6}] $vss_row [expr {$cx - 0.2}] [dict get $d(n2) bottom]

        # first output to the second input
        wire_x metal2 $drain(1) $land(2) $stub_y 0.5

        # enable in, both outputs out to the range gates
        foreach {from to} [list \
            $land(1)  $lane($enable) \
            $drain(1) [dict get $dev($force_p) cx] \
            $drain(2) [dict get $dev($force_n) cx]] {
            set y [expr {$wiring_y0 + 0.9 * $level}]
            incr level
            wire_x metal1 $from $to $y 0.4
            contact via1 $from $y
            contact via1 $to $y
            if {$from == $land(1)} {
                wire_y metal2 $from $y $stub_y 0.4
                wire_y metal2 $to 0 $y 1.0
            } elseif {$from == $drain(1)} {
                wire_y metal2 $from $y $drain_top(1) 0.4
                gate_to $dev($force_p) $y
            } else {
                wire_y metal2 $from $y $drain_top(2) 0.4
                gate_to $dev($force_n) $y
            }
        }
    }

    # Driver VSS row, down the right edge
    wire_x metal1 [expr {$chain_x0 - 0.5}] [expr {$width - 0.5}] $vss_row 0.6
    box5 metal1 [expr {$width - 1.1}] 0 [expr {$width - 0.5}] [expr {$vss_row + 0.3}]

    # ========================================================================
    # Rails and ports
    # ========================================================================

    pin VDD     metal1 0 [expr {$height - $rail}] $width $height 1
    pin VSS     metal1 0 0 $width $rail 2
    pin IN      metal2 0 [on_grid [expr {$in_y - 0.5}]] 1.0 [on_grid [expr {$in_y + 0.5}]] 3
    pin OTA_OUT metal2 0 [on_grid [expr {$ota_y - 0.5}]] 1.0 [on_grid [expr {$ota_y + 0.5}]] 4
    pin OUT     metal2 $out_x 0 [expr {$out_x + 1.0}] 1.0 5
    wire_y metal2 [expr {$out_x + 0.5}] 0 [expr {$track(OUT) + 0.4}] 1.0
    set index 6
    foreach enable {FHI FLO SHI SLO} {
        pin $enable metal2 [on_grid [expr {$lane($enable) - 0.5}]] 0 [on_grid [expr {$lane($enable) + 0.5}]] 1.0 $index
        incr index
    }

    return [list $width $height]
}

cell_begin fb_net
lassign [fb_net::draw] width height
cell_size fb_net $width $height
cell_end fb_net
