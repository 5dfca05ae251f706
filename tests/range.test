# ----------------------------------------------------------------------------
# range.test : range change measures
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches range.tcl]

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc case_path {name} {
    return [file join $::here cases $name]
}

# Known record: RANGE rises at 0.5 us, FHI closes at 0.85 us, the sense
# gates swap at 0.95 us and FLO opens at 1.0508 us. OUT ramps from 0.40 V to
# 1.33 V in 1 us, falls to 1.302 V in 0.5 us and reaches 1.300 V 2 us
# later. READY rises at 4.0508 us, on the clock edge at 4.0505 us, and in
# range_wave_late.dat one clock period later.
set waves [range::waves [case_path range_wave.dat] $range::signals]

# ============================================================================
# Waveform file
# ============================================================================

test read-columns {names without v(), time first, one value per row} -body {
    list [lrange [dict keys $waves] 0 3] [llength [dict get $waves out0]] \
        [llength [dict get $waves time]]
} -result {{time clk range ready} 380 380}

test read-short-row {a row with a value missing} -body {
    set lines [split [tcltest::viewFile [case_path range_wave.dat]] \n]
    lset lines 5 [join [lrange [regexp -all -inline {\S+} [lindex $lines 5]] 0 end-1]]
    range::waves [makeFile [join [lrange $lines 0 20] \n] short.dat] $range::signals
} -returnCodes error -match glob -result {*short.dat: 10 columns, not 11, in *}

test read-other-signals {a record of other signals than the deck's} -body {
    range::waves [case_path range_wave.dat] [lreplace $range::signals end end out3]
} -returnCodes error -match glob -result {*header is * not "(scale) v(clk) * v(out3)"}

# ============================================================================
# Crossings and values
# ============================================================================

test crossings-directions {rise and fall told apart, interpolated} -body {
    set times  {0 1 2 3 4}
    set values {0 2 0 2 2}
    list [range::crossings $times $values 1.0 rise] [range::crossings $times $values 1.0 fall]
} -result {{0.5 2.5} 1.5}

test crossing-after-missing {no fall after the given time} -body {
    range::crossing_after {0 1 2} {0 1 2} 0.5 fall 0 RANGE
} -returnCodes error -result {no fall of RANGE after 0 s}

test crossing-before {last edge at or before a time} -body {
    range::crossing_before {0 1 2 3 4} {0 2 0 2 2} 1.0 rise 3.0 clock
} -result 2.5

test value-at {interpolated between points, outside fails} -body {
    list [range::value_at {0 1 2} {0 10 20} 1.25] \
        [catch {range::value_at {0 1 2} {0 10 20} 2.5}]
} -result {12.5 1}

# ============================================================================
# Settling
# ============================================================================

test settle-overshoot {the last entry into the band counts, not the first} -body {
    set times  {0 1 2 3}
    set values {0 1.2 0.95 1.0}
    near [range::settle_time $times $values 1.0 0.1 0] 1.4
} -result 1

test settle-from {time taken from the given start} -body {
    set times  {0 1 2 3}
    set values {0 0 1 1}
    near [range::settle_time $times $values 1.0 0.1 1.0] 0.9
} -result 1

test settle-inside {never outside after the start reads zero} -body {
    range::settle_time {0 1 2} {1.0 1.01 1.0} 1.0 0.1 0.5
} -result 0.0

test settle-end-outside {a record that ends outside the band fails} -body {
    range::settle_time {0 1 2} {0 0.5 0.8} 1.0 0.1 0
} -returnCodes error -match glob -result {the output ends outside the band*}

# ============================================================================
# One change of range
# ============================================================================

test change-known {low to high change of the known record} -body {
    set figures [range::change $waves out0 up 1.300 1.8]
    list [near [dict get $figures error_pct] 0.05003 1e-5] \
        [near [dict get $figures settle_us] 1.357143 1e-5] \
        [near [dict get $figures ready_us] 3.5503 1e-6] \
        [dict get $figures cycles] \
        [near [dict get $figures window_us] 2.9997 1e-6]
} -result {1 1 1 30 1}

test change-next {settling is judged up to the next change of RANGE} -body {
    # RANGE falls at 4.3 us and OUT drops to 0.40 V from 4.4 us
    set changed $waves
    set range {}
    set output {}
    foreach time [dict get $waves time] level [dict get $waves range] value [dict get $waves out0] {
        lappend range [expr {$time < 4.3e-6 ? $level : 0.0}]
        lappend output [expr {$time < 4.4e-6 ? $value : 0.40}]
    }
    dict set changed range $range
    dict set changed out0 $output
    near [dict get [range::change $changed out0 up 1.300 1.8] settle_us] 1.357143 1e-5
} -result 1

test change-final {the error is taken against the final value given} -body {
    set figures [range::change $waves out0 up 1.295 1.8]
    near [dict get $figures error_pct] 0.55003 1e-5
} -result 1

test change-swapped {a high to low change finds no fall of RANGE} -body {
    range::change $waves out0 down 1.300 1.8
} -returnCodes error -match glob -result {no fall of RANGE*}

test change-missing-column {an output that is not in the record} -body {
    range::change $waves out3 up 1.300 1.8
} -returnCodes error -result {no out3 in the waveforms}

test enable-edge {slowest 10% to 90% edge of the enables} -body {
    near [lindex [range::enable_edge $waves 1.8] 0] 0.8 1e-6
} -result 1

# A rise from 0 to 1.8 V over 10 ns at 10 ns, a dip to 1.5 V at 40 ns, a
# fall over 5 ns at 60 ns and a bump to 0.2 V at 80 ns
proc glitch_wave {} {
    set times  {0 10e-9 20e-9 39e-9 40e-9 41e-9 60e-9 65e-9 79e-9 80e-9 81e-9 100e-9}
    set values {0 0     1.8   1.8   1.5   1.8   1.8   0     0     0.2   0     0}
    return [list $times $values]
}

test edges-paired {each 10% crossing pairs with the next 90% crossing} -body {
    lassign [glitch_wave] times values
    set edges [concat [range::edges $times $values 1.8 rise] [range::edges $times $values 1.8 fall]]
    lmap edge $edges {lmap time $edge {format %.1f [expr {$time * 1e9}]}}
} -result {{11.0 19.0} {60.5 64.5}}

test edges-glitch {a dip that never reaches 10% is no edge} -body {
    lassign [glitch_wave] times values
    set waves [dict create time $times fhi $values flo $values shi $values slo $values]
    lassign [range::enable_edge $waves 1.8] edge glitch
    list [format %.1f $edge] [format %.2f $glitch]
} -result {8.0 0.30}

test edges-glitch-low {a bump on a low enable counts as well} -body {
    lassign [glitch_wave] times values
    set bump [lreplace $values 4 4 1.8]
    set quiet [lreplace $bump 9 9 0]
    set waves [dict create time $times fhi $quiet flo $quiet shi $quiet slo $bump]
    format %.2f [lindex [range::enable_edge $waves 1.8] 1]
} -result 0.20

test edges-glitch-before-reset {an excursion before reset is released is left out} -body {
    lassign [glitch_wave] times values
    set waves [dict create time $times fhi $values flo $values shi $values slo $values]
    list [format %.2f [lindex [range::enable_edge $waves 1.8 50e-9] 1]] \
        [format %.2f [lindex [range::enable_edge $waves 1.8 30e-9] 1]]
} -result {0.20 0.30}

test edges-runt {a pulse that turns back before 90% is no edge} -body {
    set times  {0 10e-9 20e-9 30e-9 40e-9 50e-9}
    set values {0 0     1.0   1.0   0     1.8}
    set edges [range::edges $times $values 1.8 rise]
    lmap edge $edges {lmap time $edge {format %.1f [expr {$time * 1e9}]}}
} -result {{41.0 49.0}}

test edges-unfinished {an edge that stops between 10% and 90% fails} -body {
    set times  {0 10e-9 20e-9 30e-9}
    set values {0 0     1.0   1.0}
    range::edges $times $values 1.8 rise
} -returnCodes error -match glob -result {an edge at 0.01* us does not cross from 10% to 90%}

# ============================================================================
# Settling count against the gate netlist
# ============================================================================

proc record {name} {
    return [range::waves [case_path $name] $range::signals]
}

test count-right {the known record counts as the gate netlist does} -body {
    range::check_count up_0 [range::change [record range_wave.dat] out0 up 1.300 1.8] {up 30 down 31}
} -result {}

test count-late {READY one clock period late fails} -body {
    range::check_count up_0 [range::change [record range_wave_late.dat] out0 up 1.300 1.8] {up 30 down 31}
} -returnCodes error -result {READY rose 31 clock cycles after the opening in up_0, where the gate netlist counts 30 in Icarus}

test count-direction {each case takes the count of its own direction} -body {
    range::check_count up_0 [range::change [record range_wave.dat] out0 up 1.300 1.8] {up 31 down 30}
} -returnCodes error -match glob -result {READY rose 30 *counts 31 in Icarus}

test gate-counts-known {counts of both directions from the Icarus output} -body {
    list [range::gate_counts [tcltest::viewFile [case_path range_count.log]]] \
        [range::gate_counts [string map {down=30 down=31} [tcltest::viewFile [case_path range_count.log]]]]
} -result {{up 30 down 30} {up 30 down 31}}

test gate-counts-garbled {a summary line that does not read as numbers} -body {
    range::gate_counts [tcltest::viewFile [case_path range_count_garbled.log]]
} -returnCodes error -match glob -result {garbled summary line from range_count_tb: *}

test gate-counts-missing {an Icarus run that printed no summary} -body {
    range::gate_counts [join [lrange [split [tcltest::viewFile [case_path range_count.log]] \n] 0 1] \n]
} -returnCodes error -result {range_count_tb printed no summary line}

test gate-counts-zero {a count of no edge fails} -body {
    range::gate_counts "SUMMARY range_count_tb up=0 down=30"
} -returnCodes error -match glob -result {*counted no clock edge*(up)}

# ============================================================================
# Stimulus of the deck
# ============================================================================

proc deck_text {} {
    return [tcltest::viewFile [case_path range_stimulus.sp]]
}

test spice-numbers {scale suffixes, case and plain numbers} -body {
    lmap text {0.301u 100n 1MEG 2.5 4.2e-6 50N} {format %.6g [range::spice_number $text]}
} -result {3.01e-07 1e-07 1e+06 2.5 4.2e-06 5e-08}

test spice-number-garbled {a value that is no SPICE number} -body {
    range::spice_number 4.2uu
} -returnCodes error -result {not a SPICE number: 4.2uu}

test stimulus-deck {edges of the deck's sources at the middle of their ramps} -body {
    dict map {key value} [range::stimulus [deck_text]] {format %.6g [expr {$value * 1e9}]}
} -result {clock_delay 50.5 period 100 reset_release 200.5 range_rise 300.5 range_fall 4200.5 stop 8100}

test stimulus-swapped {RANGE falling first fails} -body {
    range::stimulus [string map {"pwl(0 0  0.3u 0  0.301u {vdd}  4.2u {vdd}  4.201u 0)"
        "pwl(0 {vdd}  0.3u {vdd}  0.301u 0  4.2u 0  4.201u {vdd})"} [deck_text]]
} -returnCodes error -match glob -result {RANGE must rise once and then fall once: *fall* *rise*}

test stimulus-missing {a deck without its RANGE source fails} -body {
    range::stimulus [regsub -line {^vrange .*$} [deck_text] {}]
} -returnCodes error -result {the deck holds 0 pwl sources named vrange, not one}

test stimulus-level {a logic source at another level fails} -body {
    range::stimulus [string map {"200n 0  201n {vdd}" "200n 0  201n 1.2"} [deck_text]]
} -returnCodes error -result {a logic source holds 1.2, neither 0 nor {vdd}}

# ============================================================================
# Worst case and final values
# ============================================================================

test worst-orders {the larger value whichever comes first} -body {
    list [range::worst {up_0 0.2 down_100 0.7}] [range::worst {down_100 0.7 up_0 0.2}]
} -result {{down_100 0.7} {down_100 0.7}}

test worst-garbled {a value that is no number fails} -body {
    range::worst {up_0 0.2 down_100 nan%}
} -returnCodes error -result {down_100 is not a number: nan%}

test worst-empty {no values fails} -body {
    range::worst {}
} -returnCodes error -result {no values to take the worst of}

test finals-known {each case takes the new range's output} -body {
    set figures [deck::figures [tcltest::viewFile [case_path range_final.log]]]
    set finals [range::finals $figures]
    list [dict get $finals up_100] [dict get $finals down_10]
} -result {1.299858e+00 3.100268e-01}

test finals-missing {a final value left out fails} -body {
    set figures [deck::figures [tcltest::viewFile [case_path range_final.log]]]
    range::finals [lsearch -all -inline -not -glob $figures final_low_1*]
} -returnCodes error -result {the final-value deck printed no final_low_1}

test finals-garbled {a final value that is no number fails} -body {
    range::finals {{final_high_0 = 0.3} {final_high_1 = 0.4} {final_high_2 = 1.3}
        {final_low_0 = 0.3} {final_low_1 = 3.1e-01V} {final_low_2 = 0.4}}
} -returnCodes error -result {final_low_1 is not a number: 3.1e-01V}

# ============================================================================
# Operating point
# ============================================================================

test log-gmin-recovered {a gmin stepping that another stepping completes passes} -body {
    range::check_log [case_path range_gmin_recovered.log]
} -result {}

test log-transient-op {an operating point found by a transient voids the run} -body {
    range::check_log [case_path standin_transient_op.log]
} -returnCodes error -match glob -result {ngspice in standin_transient_op.log: *}

test log-missing {a missing log voids the run} -body {
    range::check_log [case_path nothing.log]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
