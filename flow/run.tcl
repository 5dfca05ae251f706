# ----------------------------------------------------------------------------
# run.tcl : range_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]

namespace eval flow {
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}


# Value of a "figure NAME VALUE" line that a report session printed once
proc flow::figure {output name} {
    set lines [regexp -all -inline -line "^figure $name \\S+\$" $output]
    if {[llength $lines] != 1} {
        error "the report session printed [llength $lines] lines of $name"
    }
    set value [lindex [lindex $lines 0] 2]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "the report session printed $name as $value"
    }
    return $value
}

# Problems that check_setup printed between the report session's markers,
# as a dict from each warning to its pins. A missing section or a line that
# reads otherwise is an error.
proc flow::setup_checks {output} {
    set lines [split $output \n]
    set begin [lsearch -all -exact $lines "checks begin"]
    set end   [lsearch -all -exact $lines "checks end"]
    if {[llength $begin] != 1 || [llength $end] != 1 || $end < $begin} {
        error "the report session printed no single section of setup checks"
    }

    set problems [dict create]
    set warning ""
    foreach line [lrange $lines [expr {$begin + 1}] [expr {$end - 1}]] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Warning: (There (?:is|are) [0-9]+ .+)\.$} $line -> warning]} {
            dict set problems $warning {}
        } elseif {$warning ne "" && [regexp {^\s+(\S+)$} $line -> pin]} {
            dict lappend problems $warning $pin
        } else {
            error "unparsed line in the setup checks: $line"
        }
    }
    return $problems
}

# An error naming every problem of the setup checks, an unconstrained
# endpoint above all, since no slack figure covers it
proc flow::require_constrained {corner output} {
    set problems [flow::setup_checks $output]
    if {[dict size $problems] == 0} {
        return
    }
    set listed {}
    dict for {warning pins} $problems {
        lappend listed "$warning ([join $pins {, }])"
    }
    error "the $corner corner fails its setup checks: [join $listed {; }]"
}

# Violations left by the detailed router, from its metrics
proc flow::route_errors {metrics} {
    if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $metrics -> count]} {
        error "the route metrics hold no DRC count"
    }
    return $count
}

proc flow::main {root} {
    variable corners

    set work    [file join $root build flow]
    set design  sky130hd/range_ctrl/base
    set results [file join $work results $design]
    set logs    [file join $work logs $design]
    set reports [file join $work reports $design]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $work sessions]
    }
    set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 3}]
    set flow_home [deck::environment FLOW_HOME]
    set liberty [deck::environment PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/lib

    # Flow, from a clean folder each time
    file delete -force $work
    file mkdir $work $directory
    set started [clock milliseconds]
    set status [catch {
        exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=$cores >& [file join $work flow.log]
    } message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        error "the flow failed after $seconds s ($message), see [file join $work flow.log]"
    }
    puts [format "flow wall time: %.0f s on %d cores" $seconds $cores]

    set drc [flow::route_errors [deck::read_text [file join $logs 5_2_route.json]]]
    deck::read_text [file join $reports 5_route_drc.rpt]
    foreach file {6_final.odb 6_final.spef} {
        if {![file exists [file join $results $file]]} {
            error "[file join $results $file] is missing"
        }
    }

    # Each corner in a session of its own
    set ::env(REPORT_ODB)  [file join $results 6_final.odb]
    set ::env(REPORT_SPEF) [file join $results 6_final.spef]
    set ::env(REPORT_SDC)  [file join $root flow constraint.sdc]
    set slack {}
    foreach {corner file} $corners {
        set ::env(REPORT_LIBERTY) [file join $liberty $file]
        set log [file join $directory report_$corner.log]
        if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow report.tcl] >& $log} message]} {
            error "the $corner report session failed ($message), see $log"
        }
        set output [deck::read_text $log]
        flow::require_constrained $corner $output
        set setup [flow::figure $output setup_ns]
        set hold  [flow::figure $output hold_ns]
        if {max($setup, $hold) >= 100.0} {
            error "the $corner corner has a slack of a whole period or more, so a check found no path"
        }
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
        dict set slack $corner [expr {min($setup, $hold)}]

        if {$corner eq "slow"} {
            set antennas [flow::figure $output antennas]
            set cells    [flow::figure $output cells]
            set area     [flow::figure $output area_um2]
        }
    }

    puts "routed: $cells cells, $area um2, $drc route violations, $antennas antenna violations"
    puts "violations = [expr {$drc + $antennas}]"
    puts [format "slack_slow_ns = %.4f" [dict get $slack slow]]
    puts [format "slack_fast_ns = %.4f" [dict get $slack fast]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command flow {flow::main $root}
}
