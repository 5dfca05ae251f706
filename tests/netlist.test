# ----------------------------------------------------------------------------
# netlist.test : extracted netlist reader and IN coupling
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure netlist.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# A core with two capacitors from IN, values in the order given
proc two_couplings {first second} {
    return [join [list \
        ".subckt tia_core IN A B" \
        "C1 IN A $first" \
        "C2 B IN $second" \
        ".ends"] \n]
}

# ============================================================================
# Values
# ============================================================================

test value-suffixes {scale suffixes and trailing units} -body {
    list [near [netlist::value 2f] 2e-15] [near [netlist::value 2e-15] 2e-15] \
        [near [netlist::value 0.002p] 2e-15] [near [netlist::value 2fF] 2e-15] \
        [near [netlist::value 3Meg] 3e6] [near [netlist::value 3m] 3e-3]
} -result {1 1 1 1 1 1}

test value-garbled {a word that is no number fails} -body {
    netlist::value abc
} -returnCodes error -match glob -result {not a number*}

# ============================================================================
# Coupling of IN
# ============================================================================

test coupling-known {own device terminals left out, others summed} -body {
    set body [netlist::subcircuit [read_case core_coupling.spice] tia_core]
    lassign [netlist::coupling $body IN] total shares
    list [near $total 4.0e-15] [lindex $shares 0 0] [near [lindex $shares 0 1] 2.0e-15] \
        [llength $shares]
} -result {1 ota_out 1 3}

test coupling-pieces {two capacitors to one net add up} -body {
    set body [netlist::subcircuit [read_case core_coupling.spice] tia_core]
    lassign [netlist::coupling $body IN] total shares
    set fhi [lsearch -inline -index 0 $shares fhi]
    near [lindex $fhi 1] 0.5e-15
} -result 1

test coupling-order-a {largest share first, larger one written first} -body {
    set body [netlist::subcircuit [two_couplings 3f 1f] tia_core]
    lassign [netlist::coupling $body in] total shares
    list [near $total 4e-15] [lindex $shares 0 0]
} -result {1 a}

test coupling-order-b {largest share first, larger one written second} -body {
    set body [netlist::subcircuit [two_couplings 1f 3f] tia_core]
    lassign [netlist::coupling $body in] total shares
    list [near $total 4e-15] [lindex $shares 0 0]
} -result {1 b}

test ports-read {ports end before parameters} -body {
    dict get [netlist::subcircuit ".subckt cell A B params: x=1\n.ends" cell] ports
} -result {a b}

# ============================================================================
# Missing and garbled input
# ============================================================================

test missing-subcircuit {a netlist without the cell fails} -body {
    netlist::subcircuit [read_case core_coupling.spice] fb_net
} -returnCodes error -result {no subcircuit fb_net}

test missing-ends {a cut netlist fails} -body {
    netlist::subcircuit ".subckt tia_core IN\nC1 IN A 1f" tia_core
} -returnCodes error -result {subcircuit tia_core has no .ends}

test garbled-capacitor {a capacitor without a value fails} -body {
    netlist::subcircuit ".subckt tia_core IN A\nC1 IN A\n.ends" tia_core
} -returnCodes error -match glob -result {capacitor without two nodes*}

test garbled-continuation {a continuation at the top fails} -body {
    netlist::lines "+ w=1"
} -returnCodes error -match glob -result {continuation with nothing*}

test include-expanded {an included file is read in place} -body {
    set path [makeFile ".include \"[file join $here cases core_coupling.spice]\"\n" cells.spice]
    set body [netlist::subcircuit [netlist::read_file $path] tia_core]
    llength [dict get $body capacitors]
} -result 8

test include-missing {a missing include fails} -body {
    set path [makeFile ".include nowhere.spice\n" broken_cells.spice]
    netlist::read_file $path
} -returnCodes error -match glob -result {cannot read*nowhere.spice}

# ============================================================================
# Command
# ============================================================================

proc run_coupling {netlist} {
    set command [list [info nameofexecutable] [file join $::root benches coupling.tcl]]
    if {$netlist eq ""} {
        set status [catch {exec env -u SIGNOFF_NETLIST {*}$command 2>@1} output]
    } else {
        set status [catch {exec env SIGNOFF_NETLIST=$netlist {*}$command 2>@1} output]
    }
    return [list $status $output]
}

test command-figure {the command prints the figure in fF} -body {
    lassign [run_coupling [file join $here cases core_coupling.spice]] status output
    list $status [regexp {in_coupling_ff = 4\.0000} $output]
} -result {0 1}

test command-no-netlist {no netlist is an error} -body {
    lindex [run_coupling ""] 0
} -result 1

test command-not-extracted {a core without capacitors is an error} -body {
    set path [makeFile ".subckt tia_core IN A\nX1 IN A m\n.ends\n" schematic_core.spice]
    lindex [run_coupling $path] 0
} -result 1

cleanupTests
