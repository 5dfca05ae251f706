# ----------------------------------------------------------------------------
# gates.tcl : Yosys gate netlist to transistor-level SPICE
# ----------------------------------------------------------------------------
#
#   tclsh measure/gates.tcl NETLIST.v OUTPUT.spice ?LIBRARY.spice?
#   tclsh measure/gates.tcl cells NETLIST.v
#   tclsh measure/gates.tcl library NETLIST.v FOLDER OUTPUT.spice
#
# The library defaults to the kit's sky130_fd_sc_hd SPICE under $PDK_ROOT.
# "cells" lists the cells that the netlist uses, and "library" joins their
# extracted views, FOLDER/CELL.spice, into one library.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure netlist.tcl]
source [file join $root measure deck.tcl]

namespace eval gates {
    variable supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

# ============================================================================
# Cell library
# ============================================================================

# Dict from each subcircuit of the library text to its ports in order
proc gates::library {text} {
    set cells [dict create]
    foreach line [netlist::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                break
            }
            lappend ports $word
        }
        dict set cells [lindex $words 1] $ports
    }
    return $cells
}

# ============================================================================
# Gate netlist
# ============================================================================

proc gates::strip_comments {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    return $text
}

# Statements of the text, each with the line it starts on
proc gates::statements {text} {
    set statements {}
    set current ""
    set start 0
    set number 0
    foreach line [split [gates::strip_comments $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$current eq ""} {
            set start $number
        }
        set current [string trim "$current $line"]
        while {[set end [string first ";" $current]] >= 0} {
            lappend statements [list $start [string trim [string range $current 0 [expr {$end - 1}]]]]
            set current [string trim [string range $current [expr {$end + 1}] end]]
            set start $number
        }
        if {[regexp {^endmodule\M} $current]} {
            lappend statements [list $start endmodule]
            set current [string trim [string range $current 9 end]]
        }
    }
    if {$current ne ""} {
        error "line $start: statement without its semicolon: $current"
    }
    return $statements
}

# One bit of a net as written in a connection or an assignment: a name, a
# name with a bit index, an escaped name or a one-bit constant
proc gates::bit {text line} {
    set text [string trim $text]
    if {[regexp {^1'b([01])$} $text -> value]} {
        return [list constant $value]
    }
    if {[regexp {^\\(\S+)$} $text -> name]} {
        return [list net $name]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*([0-9]+)\s*\]$} $text -> name index]} {
        return [list net "$name\[$index\]"]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $text]} {
        return [list net $text]
    }
    error "line $line: cannot map the net '$text'"
}

# Module as a dict: name, ports in order, directions, widths of buses,
# instances (cell, name, line, pins as a dict of bits) and assignments
proc gates::module {text} {
    set module ""
    set ports {}
    set directions [dict create]
    set widths [dict create]
    set instances {}
    set assigns {}
    set ended 0
    set identifier {[A-Za-z_][A-Za-z0-9_$]*}

    foreach statement [gates::statements $text] {
        lassign $statement line body
        if {$ended} {
            error "line $line: text after endmodule: $body"
        }
        if {$module eq ""} {
            if {![regexp "^module\\s+($identifier)\\s*\\((.*)\\)\$" $body -> module list]} {
                error "line $line: expected a module header: $body"
            }
            foreach port [split $list ,] {
                set port [string trim $port]
                if {![regexp "^$identifier\$" $port]} {
                    error "line $line: cannot map the port '$port'"
                }
                lappend ports $port
            }
            continue
        }
        if {$body eq "endmodule"} {
            set ended 1
            continue
        }

        # Declarations
        if {[regexp "^(input|output|inout|wire)\\s+(?:\\\[\\s*(\[0-9\]+)\\s*:\\s*(\[0-9\]+)\\s*\\\]\\s*)?(\\S.*)\$" \
                $body -> kind high low names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {![regexp "^$identifier\$" $name]} {
                    error "line $line: cannot map the $kind '$name'"
                }
                if {$kind ne "wire"} {
                    if {$high ne "" && $high != $low} {
                        error "line $line: bus port $name, ports must be single bits"
                    }
                    dict set directions $name $kind
                } elseif {$high ne ""} {
                    dict set widths $name [list $high $low]
                }
            }
            continue
        }

        # Assignments of one bit
        if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $body -> left right]} {
            lappend assigns [list $line [gates::bit $left $line] [gates::bit $right $line]]
            continue
        }

        # Instances with named connections
        if {[regexp "^($identifier)\\s+(\\\\\\S+|$identifier)\\s*\\((.*)\\)\$" $body -> cell name list]} {
            set pins [dict create]
            set list [string trim $list]
            while {$list ne ""} {
                if {![regexp "^\\.($identifier)\\s*\\((\[^()\]*)\\)\\s*(,\\s*|\$)(.*)\$" $list -> pin net - rest]} {
                    error "line $line: cannot map the connections of $name: $list"
                }
                if {[dict exists $pins $pin]} {
                    error "line $line: pin $pin of $name connected twice"
                }
                if {[string trim $net] eq ""} {
                    dict set pins $pin [list open ""]
                } else {
                    dict set pins $pin [gates::bit $net $line]
                }
                set list $rest
            }
            lappend instances [dict create cell $cell name [string trimleft $name \\] line $line pins $pins]
            continue
        }

        error "line $line: cannot map: $body"
    }
    if {$module eq ""} {
        error "no module in the netlist"
    }
    if {!$ended} {
        error "module $module has no endmodule"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "port $port of $module has no direction"
        }
    }
    return [dict create name $module ports $ports widths $widths \
        instances $instances assigns $assigns]
}

# ============================================================================
# SPICE names
# ============================================================================

# SPICE node of a Verilog net. Bus bits become name_index, other characters
# that SPICE reads as syntax become underscores.
proc gates::node {name} {
    regsub {\[([0-9]+)\]$} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# ============================================================================
# Subcircuit
# ============================================================================

proc gates::owner {owner} {
    return [string range $owner [expr {[string first : $owner] + 1}] end]
}

# Net classes joined by the assignments, a dict from each net to its class
proc gates::classes {module} {
    set class [dict create]
    foreach assign [dict get $module assigns] {
        lassign $assign line left right
        set members {}
        foreach side [list $left $right] {
            lassign $side kind value
            if {$kind eq "constant"} {
                lappend members [expr {$value ? "1'b1" : "1'b0"}]
            } else {
                lappend members $value
            }
        }
        lassign $members a b
        set ca [expr {[dict exists $class $a] ? [dict get $class $a] : [list $a]}]
        set cb [expr {[dict exists $class $b] ? [dict get $class $b] : [list $b]}]
        set joined [lsort -unique [concat $ca $cb]]
        foreach member $joined {
            dict set class $member $joined
        }
    }
    return $class
}

# SPICE subcircuit of the module on the cells of LIBRARY (a dict from
# gates::library), with VDD and VSS first and the module ports after them
proc gates::subcircuit {module library} {
    variable supplies
    set name [dict get $module name]
    set ports [dict get $module ports]

    # Fixed names: supplies, ports and constants
    set fixed [dict create 1'b1 VDD 1'b0 VSS]
    foreach port $ports {
        dict set fixed $port $port
    }

    # Each class of assigned nets takes the name of its supply or port, or
    # of its first net. Further supplies or ports in a class get a 1 Ohm tie.
    set rename [dict create]
    set ties {}
    set seen {}
    dict for {member class} [gates::classes $module] {
        if {[lsearch -exact $seen $class] >= 0} {
            continue
        }
        lappend seen $class
        set anchors {}
        foreach net $class {
            if {[dict exists $fixed $net]} {
                lappend anchors [dict get $fixed $net]
            }
        }
        set anchors [lsort -unique $anchors]
        if {"VDD" in $anchors && "VSS" in $anchors} {
            error "assignments tie VDD to VSS through [join $class {, }]"
        }
        if {[llength $anchors] == 0} {
            set first [lindex $class 0]
            set target [list [gates::node $first] net:$first]
        } else {
            set node [lindex $anchors 0]
            set target [list $node [expr {$node in {VDD VSS} ? "supply:$node" : "net:$node"}]]
            foreach other [lrange $anchors 1 end] {
                lappend ties [list $node $other]
            }
        }
        foreach net $class {
            dict set rename $net $target
        }
    }

    # Instances. SPICE folds case, so each node may carry one net only.
    set lines {}
    set owners [dict create vdd supply:VDD vss supply:VSS]
    foreach port $ports {
        dict set owners [string tolower $port] net:$port
    }
    foreach instance [dict get $module instances] {
        set cell [dict get $instance cell]
        set label [dict get $instance name]
        set line [dict get $instance line]
        if {![dict exists $library $cell]} {
            error "line $line: cell $cell of $label is not in the library"
        }
        set pins [dict get $instance pins]
        dict for {pin bit} $pins {
            if {[lsearch -exact [dict get $library $cell] $pin] < 0} {
                error "line $line: $cell has no pin $pin (instance $label)"
            }
            if {[dict exists $supplies $pin]} {
                error "line $line: supply pin $pin of $label is connected in the netlist"
            }
        }
        set nodes {}
        foreach pin [dict get $library $cell] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
                continue
            }
            if {![dict exists $pins $pin]} {
                error "line $line: pin $pin of $label ($cell) is not connected"
            }
            lassign [dict get $pins $pin] kind value
            switch -- $kind {
                constant {
                    set node [expr {$value ? "VDD" : "VSS"}]
                    set owner supply:$node
                }
                open {
                    set node [gates::node "open_${label}_$pin"]
                    set owner open:$label.$pin
                }
                net {
                    if {[dict exists [dict get $module widths] $value]} {
                        error "line $line: whole bus $value on pin $pin of $label"
                    }
                    if {[dict exists $rename $value]} {
                        lassign [dict get $rename $value] node owner
                    } else {
                        set node [gates::node $value]
                        set owner net:$value
                    }
                }
            }
            set key [string tolower $node]
            if {[dict exists $owners $key] && [dict get $owners $key] ne $owner} {
                error "line $line: [gates::owner $owner] and [gates::owner [dict get $owners $key]] both map to node $node"
            }
            dict set owners $key $owner
            lappend nodes $node
        }
        lappend lines "x[gates::node $label] [join $nodes] $cell"
    }

    set text ".subckt $name VDD VSS [join $ports]\n"
    append text [join $lines \n] \n
    set index 0
    foreach tie $ties {
        append text "rtie[incr index] [join $tie] 1\n"
    }
    append text ".ends $name\n"
    return $text
}

# Writes the subcircuit of NETLIST to OUTPUT, and only when all of it maps
proc gates::convert {netlist output library_path} {
    set library [gates::library [deck::read_text $library_path]]
    if {[dict size $library] == 0} {
        error "no subcircuit in $library_path"
    }
    set module [gates::module [deck::read_text $netlist]]
    set text [gates::subcircuit $module $library]

    set channel [open $output.tmp w]
    puts $channel "* [string repeat - 76]"
    puts $channel "* [file tail $output] : [dict get $module name] on transistor-level cells"
    puts $channel "* [string repeat - 76]"
    puts $channel "* Written by measure/gates.tcl from $netlist"
    puts $channel "* with the cells of $library_path"
    puts $channel ""
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
    return [llength [dict get $module instances]]
}

# ============================================================================
# Extracted cells
# ============================================================================

# Cells that the module instantiates, each once
proc gates::cells {module} {
    set cells [lsort -unique [lmap instance [dict get $module instances] {dict get $instance cell}]]
    if {[llength $cells] == 0} {
        error "module [dict get $module name] instantiates no cell"
    }
    return $cells
}

# Writes one library of the extracted view FOLDER/CELL.spice of every cell
# of NETLIST, and only when each view holds its cell with the kit's ports
proc gates::join_library {netlist folder output kit_path} {
    set kit [gates::library [deck::read_text $kit_path]]
    set module [gates::module [deck::read_text $netlist]]
    set text ""
    foreach cell [gates::cells $module] {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "no extracted view of $cell: $path is missing"
        }
        set view [deck::read_text $path]
        set found [gates::library $view]
        if {[dict keys $found] ne [list $cell]} {
            error "$path holds [list [dict keys $found]], not the one cell $cell"
        }
        if {![dict exists $kit $cell]} {
            error "$cell is not in $kit_path"
        }
        if {[dict get $found $cell] ne [dict get $kit $cell]} {
            error "$cell has the ports [dict get $found $cell] in $path, not [dict get $kit $cell] as in the kit"
        }
        append text "\n" [string trimright $view] "\n"
    }

    set channel [open $output.tmp w]
    puts $channel "* [string repeat - 76]"
    puts $channel "* [file tail $output] : cells of [dict get $module name] with drawn parasitics"
    puts $channel "* [string repeat - 76]"
    puts $channel "* Written by measure/gates.tcl from $netlist, joining the views"
    puts $channel "* that signoff extract drew from the kit's Magic layouts into $folder"
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
    return [llength [gates::cells $module]]
}

proc gates::kit_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc gates::main {arguments} {
    set usage "usage: tclsh measure/gates.tcl NETLIST.v OUTPUT.spice ?LIBRARY.spice?\n\
        \   or: tclsh measure/gates.tcl cells NETLIST.v\n\
        \   or: tclsh measure/gates.tcl library NETLIST.v FOLDER OUTPUT.spice"
    switch -- [lindex $arguments 0] {
        cells {
            if {[llength $arguments] != 2} {
                error $usage
            }
            puts [join [gates::cells [gates::module [deck::read_text [lindex $arguments 1]]]] \n]
        }
        library {
            if {[llength $arguments] != 4} {
                error $usage
            }
            lassign $arguments - netlist folder output
            set count [gates::join_library $netlist $folder $output [gates::kit_library]]
            puts "gates: $count extracted cells written to $output"
        }
        default {
            if {[llength $arguments] < 2 || [llength $arguments] > 3} {
                error $usage
            }
            lassign $arguments netlist output library
            if {$library eq ""} {
                set library [gates::kit_library]
            }
            set count [gates::convert $netlist $output $library]
            puts "gates: $count cells written to $output"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gates::main $argv} message]} {
        puts stderr "gates: $message"
        exit 1
    }
}
