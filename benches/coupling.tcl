# ----------------------------------------------------------------------------
# coupling.tcl : IN coupling of the extracted channel
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure netlist.tcl]
source [file join $root measure deck.tcl]

proc main {} {
    set text [netlist::read_file [deck::environment SIGNOFF_NETLIST]]

    set body [netlist::subcircuit $text tia_channel]
    if {[llength [dict get $body capacitors]] == 0} {
        error "tia_channel holds no capacitor, so it was not extracted"
    }
    if {[lsearch -exact [dict get $body ports] in] < 0} {
        error "tia_channel has no port IN"
    }

    # Capacitance to the terminals of IN's own devices is part of them
    lassign [netlist::coupling $body IN] total shares
    foreach share [lrange $shares 0 4] {
        lassign $share net farads
        puts [format "coupling from IN to %s: %.3f fF" $net [expr {$farads * 1e15}]]
    }
    puts [format "in_coupling_ff = %.4f" [expr {$total * 1e15}]]
    puts "in_coupling_nets = [llength $shares]"
}

deck::command coupling main
