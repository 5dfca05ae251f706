# ----------------------------------------------------------------------------
# loop.tcl : loop gain with the probe in the drawn OTA_OUT net
# ----------------------------------------------------------------------------
# The probe goes into the extracted channel, so that the drawn coupling
# between OTA_OUT, the range nodes and IN stays in the loop. Extraction
# renumbers devices, so the net is split by what each device joins: the
# second stage's transistors (their other side on a supply), Cc and the wire
# capacitance stay on the OTA side, the force gates move to the far side.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure netlist.tcl]
source [file join $root measure deck.tcl]
source [file join $root measure figures.tcl]

namespace eval loop {
    variable cell tia_channel
    variable net  xcore_ota_out
}

# A force gate: a transistor on the net whose other side is no supply, or
# in a schematic the feedback network's instance
proc loop::on_far {kind nodes position model} {
    if {$kind eq "x" && $model eq "fb_net"} {
        return 1
    }
    if {$kind ni {x m} || ![string match *fet* $model]} {
        return 0
    }
    if {$position ni {0 2}} {
        return 0
    }
    set other [lindex $nodes [expr {2 - $position}]]
    return [expr {$other ni {vdd vss}}]
}

# The channel with its OTA_OUT net split, as tia_channel_probed with the
# two sides as its last ports. In the extracted channel the net is flat; in
# the schematic it lies inside tia_core, between the OTA and fb_net.
proc loop::probed {text} {
    variable cell
    variable net
    set models [lmap device [dict get [netlist::subcircuit $text $cell] devices] \
        {dict get $device model}]
    if {"tia_core" ni $models} {
        return [netlist::split_net $text $cell ${cell}_probed $net ${net}_far loop::on_far]
    }
    set core [netlist::split_net $text tia_core tia_core_probed ota_out ota_out_far loop::on_far]
    set channel [netlist::extend_instance $text $cell ${cell}_probed tia_core tia_core_probed \
        [list $net ${net}_far]]
    return "$core\n$channel"
}

proc loop::main {root} {
    set text [netlist::read_file [deck::environment SIGNOFF_NETLIST]]
    set probed [loop::probed $text]
    set fixture [file normalize [file join $root benches fixture.spice]]
    deck::run loop "loop gain" "$probed\n.include \"$fixture\"" \
        [deck::body [file join $root benches loop.sp] {}] loop_points
    set directory [deck::environment SIGNOFF_DIR]
    puts [figures::text [figures::loop $directory [file join $directory loop.sp]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command loop {loop::main $root}
}
