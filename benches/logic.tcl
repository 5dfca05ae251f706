# ----------------------------------------------------------------------------
# logic.tcl : Icarus runs of the range_ctrl benches
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]
source [file join $root measure gates.tcl]

namespace eval logic {}

# Figures of the one summary line that BENCH prints, as "SUMMARY BENCH
# key=N ...", with KEYS in order. A line that starts so but reads otherwise
# is an error, as is a missing or repeated one.
proc logic::summary {output bench keys} {
    set lines [regexp -all -inline -line "^SUMMARY $bench\\M.*\$" $output]
    if {[llength $lines] == 0} {
        error "$bench printed no summary line"
    }
    if {[llength $lines] > 1} {
        error "$bench printed [llength $lines] summary lines"
    }
    set line [lindex $lines 0]

    set pattern "^SUMMARY $bench"
    foreach key $keys {
        append pattern " $key=(\[0-9\]+)"
    }
    append pattern "\$"
    set values [lrange [regexp -inline $pattern $line] 1 end]
    if {[llength $values] != [llength $keys]} {
        error "garbled summary line from $bench: $line"
    }

    set figures {}
    foreach key $keys value $values {
        dict set figures $key [scan $value %d]
    }
    return $figures
}

# Compiles SOURCES into NAME.vvp in DIRECTORY, runs it, and returns what it
# printed; NAME.log keeps both
proc logic::simulate {directory name sources options} {
    set image [file join $directory $name.vvp]
    set log [file join $directory $name.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 {*}$options -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "vvp failed on $name: $output"
    }

    set channel [open $log w]
    puts -nonewline $channel $message\n$output
    close $channel
    return $output
}

# ============================================================================
# READY's fan-in on the gate netlist
# ============================================================================

# Dict from each module of a Verilog text of cell declarations, such as the
# kit's blackbox models, to a dict of its pins and their directions
proc logic::cell_pins {text} {
    set cells [dict create]
    set cell ""
    foreach line [split [gates::strip_comments $text] \n] {
        if {[regexp {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} $line -> cell]} {
            dict set cells $cell [dict create]
        } elseif {[regexp {^\s*endmodule\M} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^\s*(input|output|inout)\s+([A-Za-z_][A-Za-z0-9_$]*)\s*;} \
                $line -> direction pin]} {
            dict set cells $cell $pin $direction
        }
    }
    if {[dict size $cells] == 0} {
        error "no cell declarations in the pin directions"
    }
    return $cells
}

# Ports and register outputs behind NETS, through logic only
proc logic::behind {drivers ports nets} {
    set found {}
    set seen {}
    while {[llength $nets]} {
        set nets [lassign $nets net]
        if {$net in $seen || [regexp {^1'b[01]$} $net]} {
            continue
        }
        lappend seen $net
        if {$net in $ports} {
            lappend found $net
        } elseif {![dict exists $drivers $net]} {
            error "the net $net has no driver"
        } elseif {[lindex [dict get $drivers $net] 0]} {
            lappend found $net
        } else {
            lappend nets {*}[lindex [dict get $drivers $net] 1]
        }
    }
    return [lsort $found]
}

# Ports and register outputs that reach READY's register through logic, and
# those of them it must not read: the RANGE pin and every register whose
# own fan-in holds RANGE, the first synchroniser stage
proc logic::ready_fan_in {text cells} {
    set module [gates::module $text]
    set ports [dict get $module ports]
    foreach port {RANGE READY} {
        if {$port ni $ports} {
            error "the netlist has no port $port"
        }
    }

    # One name for each net joined by assignments, a port's if it has one
    set names [dict create]
    dict for {net class} [gates::classes $module] {
        set named {}
        foreach member $class {
            if {$member in $ports} {
                lappend named $member
            }
        }
        dict set names $net [lindex [concat $named [lsort $class]] 0]
    }

    # Driver of each net: whether it is a register, and its inputs
    set drivers [dict create]
    foreach instance [dict get $module instances] {
        set cell [dict get $instance cell]
        set name [dict get $instance name]
        if {![dict exists $cells $cell]} {
            error "no pin directions for the cell $cell of $name"
        }
        set register 0
        set inputs {}
        set outputs {}
        dict for {pin bit} [dict get $instance pins] {
            if {![dict exists $cells $cell $pin]} {
                error "$name: the cell $cell has no pin $pin"
            }
            lassign $bit kind net
            if {$kind ne "net"} {
                continue
            }
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            switch [dict get $cells $cell $pin] {
                input {
                    if {$pin in {CLK CLK_N GATE GATE_N}} {
                        set register 1
                    } else {
                        lappend inputs $net
                    }
                }
                output {
                    lappend outputs $net
                }
                default {
                    error "$name: the $cell pin $pin is neither input nor output"
                }
            }
        }
        foreach net $outputs {
            if {[dict exists $drivers $net]} {
                error "the net $net has two drivers"
            }
            dict set drivers $net [list $register $inputs]
        }
    }

    set forbidden [list RANGE]
    dict for {net driver} $drivers {
        lassign $driver register inputs
        if {$register && "RANGE" in [logic::behind $drivers $ports $inputs]} {
            lappend forbidden $net
        }
    }

    if {![dict exists $drivers READY]} {
        error "nothing drives READY"
    }
    set sources [logic::behind $drivers $ports [lindex [dict get $drivers READY] 1]]
    set read {}
    foreach net $sources {
        if {$net in $forbidden} {
            lappend read $net
        }
    }
    return [dict create sources $sources forbidden [lsort $forbidden] read $read]
}

proc logic::main {root} {
    set cells [deck::environment PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/verilog

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic_bench]
    }
    file mkdir $directory

    set rtl [file join $root rtl range_ctrl.sv]
    set netlist [file join $root build logic range_ctrl.v]
    if {![file exists $netlist]} {
        error "$netlist is missing (make logic)"
    }
    if {[file mtime $netlist] < [file mtime $rtl]} {
        error "$netlist is older than $rtl (make logic)"
    }

    # The gate runs take the kit's functional cell models with a unit delay
    # on each register, so that outputs settle well before the sample
    set views [dict create \
        rtl     [list [list $rtl] {-Wall -Wno-timescale}] \
        netlist [list [list $netlist $cells/primitives.v $cells/sky130_fd_sc_hd.v] \
                      {-Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1}]]

    set failures 0
    set unknowns 0
    dict for {view setup} $views {
        lassign $setup sources options

        set output [logic::simulate $directory range_ctrl_tb_$view \
            [list [file join $root rtl range_ctrl_tb.sv] {*}$sources] $options]
        set figures [logic::summary $output range_ctrl_tb {cases checks failed}]
        if {[dict get $figures checks] == 0} {
            error "range_ctrl_tb made no checks on the $view"
        }
        puts [format "range_ctrl_tb on the %s: %d cases, %d checks, %d failed" $view \
            [dict get $figures cases] [dict get $figures checks] [dict get $figures failed]]
        incr failures [dict get $figures failed]

        set output [logic::simulate $directory range_ctrl_reset_tb_$view \
            [list [file join $root rtl range_ctrl_reset_tb.sv] {*}$sources] $options]
        set figures [logic::summary $output range_ctrl_reset_tb {runs checks unknowns}]
        if {[dict get $figures checks] == 0} {
            error "range_ctrl_reset_tb made no checks on the $view"
        }
        puts [format "range_ctrl_reset_tb on the %s: %d runs, %d checks, %d unknown" $view \
            [dict get $figures runs] [dict get $figures checks] [dict get $figures unknowns]]
        incr unknowns [dict get $figures unknowns]
    }

    # READY's fan-in on the gates
    # No simulation makes the first stage metastable, so whether READY can
    # see it is judged on the netlist's structure.
    set cells [logic::cell_pins [deck::read_text $cells/sky130_fd_sc_hd__blackbox.v]]
    set fan_in [logic::ready_fan_in [deck::read_text $netlist] $cells]
    puts "READY register reads [join [dict get $fan_in sources] {, }]"
    puts "first stage and pin: [join [dict get $fan_in forbidden] {, }]"
    if {[llength [dict get $fan_in read]]} {
        puts "FAIL READY reads [join [dict get $fan_in read] {, }] on the gates"
        incr failures [llength [dict get $fan_in read]]
    }

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command logic {logic::main $root}
}
