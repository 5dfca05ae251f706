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

# Copy of subcircuit NAME as NEW_NAME with the extra PORTS after its own
# (and before any params:), each line of its body passed through REWRITE,
# which gets the line's words, its node words' indices and its model, and
# returns the words to write
proc netlist::copy_subcircuit {text name new_name ports rewrite} {
    set name [string tolower $name]
    set inside 0
    set found 0
    set result {}
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
                set inside 1
                set found 1
                set own [lrange $words 2 end]
                set split [lsearch -exact [string tolower $own] params:]
                if {$split < 0} {
                    set split [llength $own]
                }
                lappend result [join [list .subckt $new_name {*}[lrange $own 0 $split-1] \
                    {*}$ports {*}[lrange $own $split end]]]
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend result ".ends $new_name"
            set inside 0
            break
        }
        if {[string index $first 0] eq "."} {
            lappend result $line
            continue
        }

        # Positional words end where the first key=value begins
        set positional 0
        foreach word $words {
            if {[string first = $word] >= 0} {
                break
            }
            incr positional
        }
        switch -- [string index $first 0] {
            x       { set last [expr {$positional - 2}]; set model [lindex $words $positional-1] }
            m       { set last 4; set model [lindex $words 5] }
            default { set last 2; set model [lindex $words 3] }
        }
        set nodes {}
        for {set index 1} {$index <= $last} {incr index} {
            lappend nodes $index
        }
        lappend result [join [{*}$rewrite $words $nodes [string tolower $model]]]
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    return [join $result \n]
}

# Copy of subcircuit NAME as NEW_NAME with NET split in two: every device
# for which ON_FAR returns 1 moves to the new net FAR, the rest stay on NET.
# ON_FAR gets the element's kind (first letter), its nodes, the position of
# NET among them and its model. NET and FAR are added to the ports.
proc netlist::split_net {text name new_name net far on_far} {
    set counts [dict create moved 0 kept 0]
    set copy [netlist::copy_subcircuit $text $name $new_name [list $net $far] \
        [list netlist::split_line [string tolower $net] $far $on_far counts]]
    dict with counts {
        if {$moved == 0 || $kept == 0} {
            error "splitting [string tolower $net] of [string tolower $name] left $kept devices on it and moved $moved"
        }
    }
    return $copy
}

# The rewrites below keep their counts in a variable of the procedure that
# called copy_subcircuit, two levels up
proc netlist::split_line {net far on_far counts_name words nodes model} {
    upvar 2 $counts_name counts
    set names [lmap index $nodes {string tolower [lindex $words $index]}]
    set position [lsearch -exact $names $net]
    if {$position < 0} {
        return $words
    }
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {![{*}$on_far $kind $names $position $model]} {
        dict incr counts kept
        return $words
    }
    dict incr counts moved
    foreach index $nodes name $names {
        if {$name eq $net} {
            lset words $index $far
        }
    }
    return $words
}

# Copy of subcircuit NAME as NEW_NAME in which the instance of MODEL takes
# NEW_MODEL and the extra NETS after its nodes, which become ports too
proc netlist::extend_instance {text name new_name model new_model nets} {
    set counts [dict create extended 0]
    set copy [netlist::copy_subcircuit $text $name $new_name $nets \
        [list netlist::extend_line [string tolower $model] $new_model $nets counts]]
    set extended [dict get $counts extended]
    if {$extended != 1} {
        error "[string tolower $name] holds $extended instances of $model, not one"
    }
    return $copy
}

proc netlist::extend_line {model new_model nets counts_name words nodes line_model} {
    upvar 2 $counts_name counts
    if {[string tolower [string index [lindex $words 0] 0]] ne "x" || $line_model ne $model} {
        return $words
    }
    dict incr counts extended
    set at [expr {[lindex $nodes end] + 1}]
    return [lreplace $words $at $at {*}$nets $new_model]
}
