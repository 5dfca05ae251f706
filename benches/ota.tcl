# ----------------------------------------------------------------------------
# ota.tcl : OTA block bench with its devices found by their nets
# ----------------------------------------------------------------------------
# Extraction renumbers devices, so the operating points that benches/ota.sp
# reads (pair, load, second stage, tail) are named from the netlist.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure netlist.tcl]
source [file join $root measure deck.tcl]

namespace eval ota {}

# Role, model pattern, gate, drain and source nets
set ota::roles {
    pair_a  *pfet*  inn     {trim_a tail}
    pair_b  *pfet*  inp     {trim_b tail}
    load    *nfet*  trim_a  {trim_a vss}
    stage2  *nfet*  trim_b  {out vss}
    tail    *pfet*  ib      {vdd tail}
}

# Operating-point path of the first device in each role, as the deck
# instance xdut sees it: a dict from {role} to m.xdut.NAME.mMODEL
proc ota::paths {body} {
    set paths {}
    foreach {role pattern gate sides} $ota::roles {
        set devices [netlist::devices_on $body $pattern $gate $sides]
        if {[llength $devices] == 0} {
            error "no $role device: model $pattern, gate $gate, sides $sides"
        }
        set device [lindex $devices 0]
        lappend paths "{$role}" "m.xdut.[dict get $device name].m[dict get $device model]"
    }
    return $paths
}

proc ota::main {root} {
    set text [netlist::read_file [deck::environment SIGNOFF_NETLIST]]
    set paths [ota::paths [netlist::subcircuit $text tia_ota]]
    foreach {role path} $paths {
        puts "$role device: $path"
    }
    set figures [deck::run ota "ota open loop" "" \
        [deck::body [file join $root benches ota.sp] $paths] gain_hi_db]
    puts [join $figures \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command ota {ota::main $root}
}
