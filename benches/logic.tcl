# ----------------------------------------------------------------------------
# logic.tcl : Icarus runs of the range_ctrl benches
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]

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

    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command logic {logic::main $root}
}
