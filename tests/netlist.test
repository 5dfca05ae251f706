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
    lassign [run_coupling [file join $here cases channel_coupling.spice]] status output
    list $status [regexp {in_coupling_ff = 4\.0000} $output]
} -result {0 1}

test command-no-netlist {no netlist is an error} -body {
    lindex [run_coupling ""] 0
} -result 1

test command-not-extracted {a channel without capacitors is an error} -body {
    set path [makeFile ".subckt tia_channel IN A\nX1 IN A m\n.ends\n" schematic_channel.spice]
    lindex [run_coupling $path] 0
} -result 1


# ============================================================================
# Loop break
# ============================================================================

source [file join $root benches loop.tcl]

proc split_case {} {
    netlist::split_net [read_case probe_split.spice] tia_channel tia_channel_probed \
        xcore_ota_out far loop::on_far
}

test split-ports {the probed copy has both sides as ports} -body {
    lindex [split [split_case] \n] 0
} -result {.subckt tia_channel_probed VDD VSS IN OUT xcore_ota_out far}

test split-force-gates {the force gates move to the far side, nothing else} -body {
    set moved {}
    foreach line [split [split_case] \n] {
        if {[regexp {\mfar\M} $line] && ![string match .subckt* $line]} {
            lappend moved [lindex $line 0]
        }
    }
    set moved
} -result {X3 X4}

test split-kept {the second stage, Cc and the wire capacitance stay} -body {
    set kept {}
    foreach line [split [split_case] \n] {
        if {[regexp {\mxcore_ota_out\M} $line] && ![string match .subckt* $line]} {
            lappend kept [lindex $line 0]
        }
    }
    set kept
} -result {X0 X1 X2 C0 C1}

test split-continuation {a continued line is joined before it is rewritten} -body {
    regexp {X3 xcore_xfb_rng_hi xcore_xfb_fhi_off far VDD \S+ ad=2.9 pd=20.29 as=5.8} [split_case]
} -result 1

test split-nothing-moved {a net with no force gate on it is an error} -body {
    netlist::split_net [read_case probe_split.spice] tia_channel probed xcore_xota_zero far loop::on_far
} -returnCodes error -match glob -result {splitting xcore_xota_zero of tia_channel left 1 devices on it and moved 0}

test split-schematic {in the schematic the core is split between the OTA and fb_net} -body {
    set lines [split [loop::probed [read_case probe_schematic.spice]] \n]
    list [lsearch -inline -glob $lines {xota *}] [lsearch -inline -glob $lines {xfb *}] \
        [lsearch -inline -glob $lines {xcore *}] [lsearch -inline -glob $lines {.subckt tia_channel_probed *}]
} -result {{xota VDD VSS VREF IN ota_out ib_ota TRIM_A TRIM_B tia_ota} {xfb VDD VSS IN ota_out_far OUT FHI FLO SHI SLO fb_net} {xcore VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO ib_dac trim_a trim_b xcore_ota_out xcore_ota_out_far tia_core_probed} {.subckt tia_channel_probed VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 xcore_ota_out xcore_ota_out_far}}

test split-extracted {the extracted channel is split in place} -body {
    lindex [split [loop::probed [read_case probe_split.spice]] \n] 0
} -result {.subckt tia_channel_probed VDD VSS IN OUT xcore_ota_out xcore_ota_out_far}

test extend-two-instances {an instance that is not unique is an error} -body {
    netlist::extend_instance ".subckt top A\nx1 A m\nx2 A m\n.ends" top top2 m m2 {B}
} -returnCodes error -result {top holds 2 instances of m, not one}

test split-no-subcircuit {a missing subcircuit is an error} -body {
    netlist::split_net [read_case probe_split.spice] tia_core probed xcore_ota_out far loop::on_far
} -returnCodes error -result {no subcircuit tia_core}

test split-no-ends {a subcircuit without .ends is an error} -body {
    netlist::split_net ".subckt tia_channel A\nX1 A B m" tia_channel probed a far loop::on_far
} -returnCodes error -result {subcircuit tia_channel has no .ends}

# ============================================================================
# Wiring between MIM plates
# ============================================================================

test plates-dropped {every wire capacitor between the plates of a MIM goes} -body {
    lassign [netlist::drop_plate_wiring [read_case plate_wiring.spice] tia_channel] text dropped
    set kept {}
    foreach line [split $text \n] {
        if {[string match C* $line]} {
            lappend kept [lindex $line 0]
        }
    }
    set kept
} -result {C4 C5}

test plates-per-pair {the dropped farads are summed per plate pair} -body {
    lassign [netlist::drop_plate_wiring [read_case plate_wiring.spice] tia_channel] text dropped
    set sums {}
    dict for {pair farads} $dropped {
        lappend sums $pair [format %.1f [expr {$farads * 1e15}]]
    }
    set sums
} -result {{in xcore_xfb_rng_hi} 27.5 {in xcore_xfb_rng_lo} 96.0 {xcore_ota_out xcore_xota_zero} 54.0}

test plates-devices-kept {the MIM devices themselves stay} -body {
    lassign [netlist::drop_plate_wiring [read_case plate_wiring.spice] tia_channel] text dropped
    regexp -all {cap_mim_m3_1} $text
} -result 3

test plates-no-mim {a channel without MIM is an error} -body {
    netlist::drop_plate_wiring ".subckt tia_channel A B\nC1 A B 1f\n.ends" tia_channel
} -returnCodes error -result {tia_channel holds no MIM capacitor}

cleanupTests
