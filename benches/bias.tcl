# ----------------------------------------------------------------------------
# bias.tcl : bias currents under a local ground shift
# ----------------------------------------------------------------------------
# Extraction renumbers devices, so the OTA's tail and second-stage sources
# are found by their nets: PMOS copies with the gate on IB and one side on
# VDD. An ammeter goes into the drain of each group in a copy of tia_ota.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure netlist.tcl]
source [file join $root measure deck.tcl]

namespace eval bias {}

# ============================================================================
# Mirror copies of IB
# ============================================================================

# Devices of BODY that copy the IB diode, grouped by their drain net: a
# dict from drain to device names. The diode itself, and dummies with both
# sides on VDD, are no copies.
proc bias::copies {body vdd ib} {
    set groups [dict create]
    foreach device [dict get $body devices] {
        if {![string match *pfet* [dict get $device model]]} {
            continue
        }
        lassign [dict get $device nodes] drain gate source
        if {$gate ne $ib} {
            continue
        }
        if {$source eq $vdd && $drain ne $vdd} {
            set other $drain
        } elseif {$drain eq $vdd && $source ne $vdd} {
            set other $source
        } else {
            continue
        }
        if {$other eq $ib} {
            continue
        }
        dict lappend groups $other [dict get $device name]
    }
    return $groups
}

# Tail and second-stage groups: the one on OUT, and exactly one other
proc bias::sources {body} {
    set groups [bias::copies $body vdd ib]
    if {![dict exists $groups out]} {
        error "no PMOS copy of IB drives OUT"
    }
    set tails [dict keys [dict remove $groups out]]
    if {[llength $tails] != 1} {
        error "expected one tail net fed from IB, found [llength $tails]: $tails"
    }
    set tail [lindex $tails 0]
    return [dict create \
        tail   [list $tail [dict get $groups $tail]] \
        stage2 [list out [dict get $groups out]]]
}

# ============================================================================
# Probed copy of tia_ota
# ============================================================================

# Subcircuit NAME of TEXT renamed to NEW, with each group's drains moved to
# a probe node and a 0 V source from it to the group's net
proc bias::probed {text name new groups} {
    set name [string tolower $name]
    set lines {}
    set inside 0
    foreach line [netlist::lines $text] {
        set line [string tolower $line]
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend lines [join [lreplace $words 1 1 $new]]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            dict for {probe group} $groups {
                lassign $group net devices
                lappend lines "vprobe_$probe probe_$probe $net 0"
            }
            lappend lines .ends
            return [join $lines \n]
        }
        dict for {probe group} $groups {
            lassign $group net devices
            if {[lsearch -exact $devices [lindex $words 0]] >= 0} {
                foreach index {1 3} {
                    if {[lindex $words $index] eq $net} {
                        lset words $index probe_$probe
                    }
                }
                set line [join $words]
            }
        }
        lappend lines $line
    }
    error "no subcircuit $name"
}

# ============================================================================
# Run
# ============================================================================

proc bias::main {root} {
    set text [netlist::read_file [deck::environment SIGNOFF_NETLIST]]
    set groups [bias::sources [netlist::subcircuit $text tia_ota]]
    foreach probe {tail stage2} {
        lassign [dict get $groups $probe] net devices
        puts "$probe devices on $net: [join $devices {, }]"
    }

    set figures [deck::run bias_probed "bias currents" \
        [bias::probed $text tia_ota tia_ota_probed $groups] \
        [deck::body [file join $root benches bias.sp] {}] shift_pct]
    puts [join $figures \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command bias {bias::main $root}
}
