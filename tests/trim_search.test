# ----------------------------------------------------------------------------
# trim_search.test : offset trim search and log reader
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] measure trim_search.tcl]

# ============================================================================
# Helpers
# ============================================================================

# Offsets in volts for codes 0 to 31 from a line through mV values
proc line_offsets {step_mv zero_mv} {
    set offsets [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set offsets $code [expr {1e-3 * ($step_mv * $code + $zero_mv)}]
    }
    return $offsets
}

# Every code far off, except the ones given in mV
proc sparse_offsets {args} {
    set offsets [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set offsets $code 5e-3
    }
    foreach {code value_mv} $args {
        dict set offsets $code [expr {1e-3 * $value_mv}]
    }
    return $offsets
}

proc point_text {code temp offset} {
    return [join [list \
        [format "Doing analysis at TEMP = %f and TNOM = 27.000000" $temp] \
        "No. of Data Rows : 1" \
        "trim_point code=$code temp=$temp" \
        [format "trim_out = %.15e" [expr {0.3 + $offset}]] \
        "trim_vref = 3.000000000000000e-01"] \n]
}

# A log as the deck prints it. Offsets in volts, best code as the deck chose.
proc make_log {room best cold hot} {
    set parts [list "Circuit: * offset trim search, corner tt"]
    dict for {code offset} $room {
        lappend parts [point_text $code 27 $offset]
    }
    lappend parts "trim_best code=$best"
    lappend parts [point_text $best -40 $cold]
    lappend parts [point_text $best 85 $hot]
    return "[join $parts \n]\n"
}

# Line of 0.6 mV per code through +1.0 mV at code 16, best code 14 at -0.2 mV
proc reference_log {} {
    return [make_log [line_offsets 0.6 -8.6] 14 -1.1e-3 0.9e-3]
}

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc show {figures} {
    set shown {}
    dict for {name value} $figures {
        if {$name eq "best_code"} {
            lappend shown $name $value
        } else {
            lappend shown $name [format %.6f $value]
        }
    }
    return $shown
}

# ============================================================================
# Order of preference
# ============================================================================

test preference-1 {codes nearer 16 first, lower code first on equal distance} -body {
    set order [trim::preference_order]
    list [lrange $order 0 4] [lrange $order end-2 end] [llength [lsort -unique $order]]
} -result {{16 15 17 14 18} {1 31 0} 32}

# ============================================================================
# Best code
# ============================================================================

test best-1 {known answer on a rising line} -body {
    trim::best_code [line_offsets 0.6 -12.18]
} -result 20

test best-2 {known answer on a falling line} -body {
    trim::best_code [line_offsets -0.6 12.18]
} -result 20

test best-3 {best code before a close rival} -body {
    trim::best_code [sparse_offsets 10 -0.10 22 0.11]
} -result 10

test best-4 {best code after a close rival} -body {
    trim::best_code [sparse_offsets 10 0.11 22 -0.10]
} -result 22

test best-5 {tie at equal distance goes to the lower code} -body {
    list [trim::best_code [sparse_offsets 15 0.3 17 -0.3]] \
         [trim::best_code [sparse_offsets 17 0.3 15 -0.3]] \
         [trim::best_code [sparse_offsets 3 -0.2 29 0.2]]
} -result {15 15 3}

test best-6 {tie goes to the code nearer 16} -body {
    list [trim::best_code [sparse_offsets 14 0.3 17 -0.3]] \
         [trim::best_code [sparse_offsets 16 -0.3 15 0.3]] \
         [trim::best_code [sparse_offsets 0 0.4 31 -0.4]]
} -result {17 16 31}

test best-7 {a difference under one picovolt is a tie} -body {
    list [trim::best_code [sparse_offsets 15 0.3 17 -0.2999999996]] \
         [trim::best_code [sparse_offsets 15 0.3 17 -0.299999998]]
} -result {15 17}

test best-8 {a missing code fails} -body {
    set offsets [line_offsets 0.6 -9.0]
    dict unset offsets 7
    trim::best_code $offsets
} -returnCodes error -result {no offset for code 7}

# ============================================================================
# Worst value and mean step
# ============================================================================

test worst-1 {cold worse than hot} -body {
    format %.3f [expr {1e3 * [trim::worst {0.1e-3 -2.0e-3 1.5e-3}]}]
} -result -2.000

test worst-2 {hot worse than cold} -body {
    format %.3f [expr {1e3 * [trim::worst {0.1e-3 -1.5e-3 2.0e-3}]}]
} -result 2.000

test worst-3 {nothing to compare fails} -body {
    trim::worst {}
} -returnCodes error -result {no values to compare}

test step-1 {rising line} -body {
    format %.6f [expr {1e3 * [trim::mean_step [line_offsets 0.6 -9.0]]}]
} -result 0.600000

test step-2 {falling line keeps its sign} -body {
    format %.6f [expr {1e3 * [trim::mean_step [line_offsets -0.6 9.0]]}]
} -result -0.600000

test step-3 {mean of uneven steps} -body {
    set offsets [line_offsets 0.6 -9.0]
    dict set offsets 0  -9.4e-3
    dict set offsets 31 10.1e-3
    format %.6f [expr {1e3 * [trim::mean_step $offsets]}]
} -result 0.629032

test margin-1 {rising line, the low end nearer zero} -body {
    format %.6f [expr {1e3 * [trim::range_margin [line_offsets 0.6 -9.0]]}]
} -result 9.000000

test margin-2 {rising line, the high end nearer zero} -body {
    format %.6f [expr {1e3 * [trim::range_margin [line_offsets 0.6 -10.6]]}]
} -result 8.000000

test margin-3 {falling line, measured in its own direction} -body {
    format %.6f [expr {1e3 * [trim::range_margin [line_offsets -0.6 8.0]]}]
} -result 8.000000

test margin-4 {a raw offset beyond the range gives a negative margin} -body {
    format %.6f [expr {1e3 * [trim::range_margin [line_offsets 0.2 1.0]]}]
} -result -1.000000

test margin-5 {a missing end code fails} -body {
    set offsets [line_offsets 0.6 -9.0]
    dict unset offsets 31
    trim::range_margin $offsets
} -returnCodes error -result {no offset for code 31}

# ============================================================================
# Figures from a log
# ============================================================================

test figures-1 {known answer, cold worst} -body {
    show [trim::figures [reference_log]]
} -result {offset_raw_mv 1.000000 offset_trimmed_mv 0.200000 offset_temp_mv 1.100000 best_code 14 offset_step_mv 0.600000 range_margin_mv 8.600000 offset_cold_mv -1.100000 offset_hot_mv 0.900000}

test figures-2 {known answer, hot worst and negative raw offset} -body {
    show [trim::figures [make_log [line_offsets 0.6 -10.6] 18 -0.5e-3 1.3e-3]]
} -result {offset_raw_mv -1.000000 offset_trimmed_mv 0.200000 offset_temp_mv 1.300000 best_code 18 offset_step_mv 0.600000 range_margin_mv 8.000000 offset_cold_mv -0.500000 offset_hot_mv 1.300000}

test figures-3 {room temperature worst} -body {
    set figures [trim::figures [make_log [line_offsets 0.6 -10.6] 18 0.1e-3 -0.15e-3]]
    format %.6f [dict get $figures offset_temp_mv]
} -result 0.200000

test figures-4 {printed figures} -body {
    trim::format_figures [trim::figures [reference_log]]
} -result "offset_raw_mv = 1.0000
offset_trimmed_mv = 0.2000
offset_temp_mv = 1.1000
best_code = 14
offset_step_mv = 0.6000
range_margin_mv = 8.6000
offset_cold_mv = -1.1000
offset_hot_mv = 0.9000"

test figures-5 {ngspice log at typical, hot worst} -body {
    set figures [trim::figures [read_case standin_tt.log]]
    list [dict get $figures best_code] \
         [format %.4f [dict get $figures offset_step_mv]] \
         [expr {[dict get $figures offset_trimmed_mv] == abs([dict get $figures offset_raw_mv])}] \
         [expr {[dict get $figures offset_temp_mv] == [dict get $figures offset_hot_mv]}]
} -result {16 0.6000 1 1}

test figures-6 {ngspice log of a mismatch sample, cold worst} -body {
    set figures [trim::figures [read_case standin_sample1.log]]
    list [dict get $figures best_code] \
         [format %.4f [dict get $figures offset_step_mv]] \
         [expr {[dict get $figures offset_temp_mv] == -[dict get $figures offset_cold_mv]}]
} -result {14 0.6000 1}

# ============================================================================
# Missing or garbled input
# ============================================================================

test garbled-1 {empty log} -body {
    trim::figures "\n\n"
} -returnCodes error -result {empty simulation log}

test garbled-2 {missing code} -body {
    set room [line_offsets 0.6 -8.6]
    dict unset room 7
    trim::figures [make_log $room 14 -1.1e-3 0.9e-3]
} -returnCodes error -result {code 7 missing at 27 C}

test garbled-3 {duplicated code} -body {
    trim::figures "[reference_log][point_text 7 27 1e-3]\n"
} -returnCodes error -result {code 7 solved twice at 27 C}

test garbled-4 {non-numeric value} -body {
    set log [reference_log]
    regsub {trim_out = [^\n]*} $log {trim_out = 0.29x} log
    trim::figures $log
} -returnCodes error -result {trim_out of code 0 is not a number: "0.29x"}

test garbled-5 {not a number} -body {
    set log [reference_log]
    regsub {trim_vref = 3.000000000000000e-01} $log {trim_vref = -nan} log
    trim::figures $log
} -returnCodes error -result {trim_vref of code 0 is not a number: "-nan"}

test garbled-6 {ngspice error line} -body {
    trim::figures "Error: unknown subckt: x1 in out vssl vdds 0 tia_bench\n[reference_log]"
} -returnCodes error -match glob -result {simulation failed: Error: unknown subckt*}

test garbled-7 {operating point fell back to a transient} -body {
    trim::figures "[reference_log]Note: Transient op started\n"
} -returnCodes error -result {simulation failed: Note: Transient op started}

test garbled-8 {ngspice log with a floating node} -body {
    trim::figures [read_case standin_transient_op.log]
} -returnCodes error -match glob -result {simulation failed: Warning: singular matrix*}

test garbled-9 {point without its values} -body {
    set log [reference_log]
    regsub {trim_vref = [^\n]*\n(Doing analysis at TEMP = 27)} $log {\1} log
    trim::figures $log
} -returnCodes error -match glob -result {point code=0 temp=27.0 lacks trim_vref*}

test garbled-10 {value outside a point} -body {
    trim::figures "trim_out = 3.0e-01\n[reference_log]"
} -returnCodes error -result {value outside a point: "trim_out = 3.0e-01"}

test garbled-11 {point taken at another temperature than reported} -body {
    set log [reference_log]
    regsub {TEMP = 85.000000} $log {TEMP = 27.000000} log
    trim::figures $log
} -returnCodes error -result {point at 85.0 C follows an analysis at "27.0" C}

test garbled-12 {cold point missing} -body {
    set log [reference_log]
    regsub {Doing analysis at TEMP = -40[^\n]*\n[^\n]*\n[^\n]*\n[^\n]*\n[^\n]*\n} $log {} log
    trim::figures $log
} -returnCodes error -result {no point at -40 C}

test garbled-13 {hot point at another code than the best} -body {
    set log [reference_log]
    regsub {code=14 temp=85} $log {code=15 temp=85} log
    trim::figures $log
} -returnCodes error -result {point at 85 C is at code 15, not the best code 14}

test garbled-14 {deck and search disagree on the best code} -body {
    trim::figures [make_log [line_offsets 0.6 -8.6] 15 -1.1e-3 0.9e-3]
} -returnCodes error -result {deck chose code 15, search chose code 14}

test garbled-15 {best code line missing} -body {
    trim::figures [string map {"trim_best code=14" ""} [reference_log]]
} -returnCodes error -result {expected one trim_best line, found 0}

test garbled-16 {code out of range} -body {
    trim::figures "[reference_log][point_text 32 27 1e-3]\n"
} -returnCodes error -result {code 32 out of range}

# ============================================================================
# Deck
# ============================================================================

test deck-1 {includes in order and the search order of the deck} -body {
    set deck [trim::deck "trim test" {/a/header.spice /a/cells.spice}]
    list [regexp -all -inline {\.include "[^"]*"} $deck] \
         [regexp -inline {foreach code 15 17 14 18 [0-9 ]* 1 31 0\n} $deck] \
         [regexp -all {\mop\M} $deck]
} -result {{{.include "/a/header.spice"} {.include "/a/cells.spice"}} {{foreach code 15 17 14 18 13 19 12 20 11 21 10 22 9 23 8 24 7 25 6 26 5 27 4 28 3 29 2 30 1 31 0
}} 2}

cleanupTests
