# ----------------------------------------------------------------------------
# netlist.tcl : reader for flat SPICE subcircuits of extracted cells
# ----------------------------------------------------------------------------

namespace eval netlist {}

# ============================================================================
# Values
# ============================================================================

# SPICE number with its scale suffix, such as 1.5f, 2e-15 or 0.3fF
proc netlist::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "not a number: $text"
    }
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    return [expr {double($number)}]
}

# ============================================================================
# Files
# ============================================================================

# Text of a netlist file with its .include lines expanded in place, paths
# taken from the including file's folder
proc netlist::read_file {path {depth 0}} {
    if {$depth > 8} {
        error "includes nested too deep at $path"
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set folder [file dirname [file normalize $path]]
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend result [netlist::read_file [file join $folder $name] [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return [join $result \n]
}

# ============================================================================
# Subcircuits
# ============================================================================

# Logical lines: continuations joined, comments and blank lines dropped
proc netlist::lines {text} {
    set result {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "continuation with nothing before it: $line"
            }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Body of subcircuit NAME as a dict: ports, devices (name, kind, nodes,
# model) and capacitors (node, node, farads). Nodes are lower case.
proc netlist::subcircuit {text name} {
    set name [string tolower $name]
    set inside 0
    set found 0
    set ports {}
    set devices {}
    set capacitors {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            break
        }
        if {[string index $first 0] eq "."} {
            continue
        }

        # Positional words end where the first key=value begins
        set positional {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        switch -- [string index $first 0] {
            c {
                if {[llength $positional] < 4} {
                    error "capacitor without two nodes and a value: $line"
                }
                lassign $positional element a b farads
                lappend capacitors [list $a $b [netlist::value $farads]]
            }
            x {
                if {[llength $positional] < 3} {
                    error "instance without nodes and a model: $line"
                }
                lappend devices [dict create name $first kind x \
                    nodes [lrange $positional 1 end-1] model [lindex $positional end]]
            }
            m {
                if {[llength $positional] < 6} {
                    error "MOSFET without four nodes and a model: $line"
                }
                lappend devices [dict create name $first kind m \
                    nodes [lrange $positional 1 4] model [lindex $positional 5]]
            }
            r - d - q - v - i - l - e - g - f - h {
                if {[llength $positional] < 3} {
                    error "element without two nodes: $line"
                }
                lappend devices [dict create name $first kind [string index $first 0] \
                    nodes [lrange $positional 1 2] model [lindex $positional 3]]
            }
            default {
                error "unknown element: $line"
            }
        }
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

# ============================================================================
# Coupling of one net
# ============================================================================

# Total capacitance from NET to every net that is no terminal of a device on
# NET, and the list of those nets with their share, largest first
proc netlist::coupling {body net} {
    set net [string tolower $net]
    set own [list $net]
    foreach device [dict get $body devices] {
        set nodes [dict get $device nodes]
        if {[lsearch -exact $nodes $net] >= 0} {
            lappend own {*}$nodes
        }
    }
    set shares [dict create]
    foreach capacitor [dict get $body capacitors] {
        lassign $capacitor a b farads
        if {$a eq $net} {
            set other $b
        } elseif {$b eq $net} {
            set other $a
        } else {
            continue
        }
        if {[lsearch -exact $own $other] >= 0} {
            continue
        }
        if {![dict exists $shares $other]} {
            dict set shares $other 0.0
        }
        dict set shares $other [expr {[dict get $shares $other] + $farads}]
    }
    set total 0.0
    set pairs {}
    dict for {other farads} $shares {
        set total [expr {$total + $farads}]
        lappend pairs [list $other $farads]
    }
    return [list $total [lsort -real -decreasing -index 1 $pairs]]
}

# ============================================================================
# Devices by their nets
# ============================================================================

# Devices of BODY whose model matches PATTERN, whose gate (second node) is
# GATE and whose drain and source are the two nets of SIDES in either order
proc netlist::devices_on {body pattern gate sides} {
    set found {}
    foreach device [dict get $body devices] {
        if {![string match $pattern [dict get $device model]]} {
            continue
        }
        lassign [dict get $device nodes] drain device_gate source
        if {$device_gate ne $gate} {
            continue
        }
        if {[lsort [list $drain $source]] eq [lsort $sides]} {
            lappend found $device
        }
    }
    return $found
}

# ============================================================================
# Loop break in a flat netlist
# ============================================================================

# Copy of subcircuit NAME as NEW_NAME with NET split in two: every device
# for which ON_FAR returns 1 moves to the new net FAR, the rest stay on NET.
# ON_FAR gets the element's kind (first letter), its nodes, the position of
# NET among them and its model. NET and FAR are added to the ports.
proc netlist::split_net {text name new_name net far on_far} {
    set name [string tolower $name]
    set net [string tolower $net]
    set inside 0
    set found 0
    set moved 0
    set kept 0
    set result {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
                set split [lsearch -exact [string tolower $ports] params:]
                if {$split < 0} {
                    lappend result [join [list .subckt $new_name {*}$ports $net $far]]
                } else {
                    lappend result [join [list .subckt $new_name {*}[lrange $ports 0 $split-1] \
                        $net $far {*}[lrange $ports $split end]]]
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend result ".ends $new_name"
            set inside 0
            break
        }
        set positional 0
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            incr positional
        }
        switch -- [string index $first 0] {
            x       { set nodes [lrange $words 1 $positional-2]; set model [lindex $words $positional-1] }
            m       { set nodes [lrange $words 1 4]; set model [lindex $words 5] }
            .       { lappend result $line; continue }
            default { set nodes [lrange $words 1 2]; set model [lindex $words 3] }
        }
        set position [lsearch -exact [string tolower $nodes] $net]
        if {$position < 0} {
            lappend result $line
            continue
        }
        if {[{*}$on_far [string index $first 0] [string tolower $nodes] $position [string tolower $model]]} {
            incr moved
            set index 1
            foreach node $nodes {
                if {[string tolower $node] eq $net} {
                    lset words $index $far
                }
                incr index
            }
            lappend result [join $words]
        } else {
            incr kept
            lappend result $line
        }
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    if {$moved == 0 || $kept == 0} {
        error "splitting $net of $name left $kept devices on it and moved $moved"
    }
    return [join $result \n]
}

# ============================================================================
# Capacitance between the plates of each MIM
# ============================================================================

# Text with subcircuit NAME's wire capacitors between the two plates of any
# cap_mim_m3_1 dropped, and the farads dropped for each plate pair
proc netlist::drop_plate_wiring {text name} {
    set body [netlist::subcircuit $text $name]
    set pairs {}
    foreach device [dict get $body devices] {
        if {[string match *cap_mim* [dict get $device model]]} {
            lappend pairs [lsort [lrange [dict get $device nodes] 0 1]]
        }
    }
    if {[llength $pairs] == 0} {
        error "$name holds no MIM capacitor"
    }
    set pairs [lsort -unique $pairs]
    set dropped [dict create]
    foreach pair $pairs {
        dict set dropped $pair 0.0
    }

    set name [string tolower $name]
    set inside 0
    set result {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
            }
            lappend result $line
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {[string index [lindex $words 0] 0] eq "c"} {
            set pair [lsort [lrange $words 1 2]]
            if {[dict exists $dropped $pair]} {
                dict set dropped $pair [expr {[dict get $dropped $pair] + [netlist::value [lindex $words 3]]}]
                continue
            }
        }
        lappend result $line
    }
    return [list [join $result \n] $dropped]
}

# Copy of subcircuit NAME as NEW_NAME in which the instance of MODEL takes
# NEW_MODEL and the extra NETS after its nodes, which become ports too
proc netlist::extend_instance {text name new_name model new_model nets} {
    set name [string tolower $name]
    set inside 0
    set found 0
    set extended 0
    set result {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
                set inside 1
                set found 1
                lappend result [join [list .subckt $new_name {*}[lrange $words 2 end] {*}$nets]]
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend result ".ends $new_name"
            set inside 0
            break
        }
        set positional 0
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            incr positional
        }
        if {[string index $first 0] eq "x" \
                && [string tolower [lindex $words $positional-1]] eq [string tolower $model]} {
            set words [lreplace $words $positional-1 $positional-1 {*}$nets $new_model]
            incr extended
        }
        lappend result [join $words]
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    if {$extended != 1} {
        error "$name holds $extended instances of $model, not one"
    }
    return [join $result \n]
}
