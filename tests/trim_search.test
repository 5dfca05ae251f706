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

# Appends the point of CODE at room temperature to the log parts, once
proc solve {parts_name solved_name room code} {
    upvar 1 $parts_name parts $solved_name solved
    if {$code ni $solved} {
        lappend parts [point_text $code 27 [dict get $room $code]]
        lappend solved $code
    }
}

# A log as the deck prints it, from the offsets in volts of all 32 codes,
# which stand for the channel: the end codes and 16, one trial for each bit,
# the neighbours of the code found, the best code and its two extremes.
proc make_log {room cold hot} {
    set parts [list "Circuit: * offset trim search, corner tt"]
    set solved {}
    foreach code {0 31 16} {
        solve parts solved $room $code
    }

    set rising [expr {[dict get $room 31] > [dict get $room 0]}]
    set found 0
    foreach bit {16 8 4 2 1} {
        set code [expr {$found + $bit}]
        solve parts solved $room $code
        set offset [dict get $room $code]
        set kept [expr {$rising ? $offset <= 0 : $offset >= 0}]
        if {$kept} {
            set found $code
        }
        lappend parts "trim_trial bit=$bit code=$code kept=$kept"
    }
    lappend parts "trim_found code=$found"
    foreach code [list [expr {$found - 1}] [expr {$found + 1}]] {
        if {$code >= 0 && $code <= 31} {
            solve parts solved $room $code
        }
    }

    set best [trim::best_code [dict filter $room script {code value} {
        expr {$code in $solved}
    }]]
    lappend parts "trim_best code=$best"
    lappend parts [point_text $best -40 $cold]
    lappend parts [point_text $best 85 $hot]
    return "[join $parts \n]\n"
}

# Line of 0.6 mV per code through +1.0 mV at code 16, best code 14 at -0.2 mV
proc reference_log {} {
    return [make_log [line_offsets 0.6 -8.6] -1.1e-3 0.9e-3]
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

test best-8 {best of the codes present, in both orders} -body {
    list [trim::best_code {3 -0.4e-3 9 0.2e-3 30 0.3e-3}] \
         [trim::best_code {3 0.2e-3 9 -0.4e-3 30 0.3e-3}]
} -result {9 3}

test best-9 {no codes fails} -body {
    trim::best_code {}
} -returnCodes error -result {no offsets to compare}

# ============================================================================
# Search
# ============================================================================

test search-1 {known answer on a rising line} -body {
    trim::search [line_offsets 0.6 -8.6]
} -result {{{16 16 0} {8 8 1} {4 12 1} {2 14 1} {1 15 0}} 14}

test search-2 {a falling line gives the same trials} -body {
    trim::search [line_offsets -0.6 8.6]
} -result {{{16 16 0} {8 8 1} {4 12 1} {2 14 1} {1 15 0}} 14}

test search-3 {above 16, every bit kept on the way} -body {
    trim::search [line_offsets 0.3 -6.5]
} -result {{{16 16 1} {8 24 0} {4 20 1} {2 22 0} {1 21 1}} 21}

test search-4 {zero offset keeps the trial} -body {
    lindex [trim::search [line_offsets 0.5 -8.0]] 1
} -result 16

test search-5 {codes solved for the search, neighbours on both sides} -body {
    list [trim::searched_codes {{16 16 0} {8 8 1} {4 12 1} {2 14 1} {1 15 0}} 14] \
         [trim::searched_codes {{16 16 1} {8 24 1} {4 28 1} {2 30 1} {1 31 1}} 31] \
         [trim::searched_codes {{16 16 0} {8 8 0} {4 4 0} {2 2 0} {1 1 0}} 0]
} -result {{0 8 12 13 14 15 16 31} {0 16 24 28 30 31} {0 1 2 4 8 16 31}}

test search-6 {best code 0, every offset past zero} -body {
    set offsets [line_offsets 0.3 0.5]
    lassign [trim::search $offsets] trials found
    set needed [trim::searched_codes $trials $found]
    list $found $needed [trim::best_code [dict filter $offsets script {code value} {expr {$code in $needed}}]] \
         [trim::best_code $offsets]
} -result {0 {0 1 2 4 8 16 31} 0 0}

test search-7 {best code 31, no offset past zero} -body {
    set offsets [line_offsets -0.3 10.0]
    lassign [trim::search $offsets] trials found
    set needed [trim::searched_codes $trials $found]
    list $found $needed [trim::best_code [dict filter $offsets script {code value} {expr {$code in $needed}}]] \
         [trim::best_code $offsets]
} -result {31 {0 16 24 28 30 31} 31 31}

test search-8 {tie between the code found and the next goes to the one nearer 16} -body {
    set below [line_offsets 0.6 -8.1]
    set above [line_offsets 0.6 -10.5]
    list [lindex [trim::search $below] 1] [trim::best_code $below] \
         [lindex [trim::search $above] 1] [trim::best_code $above]
} -result {13 14 17 17}

test search-9 {a trial code without an offset fails} -body {
    set offsets [line_offsets 0.6 -8.6]
    dict unset offsets 12
    trim::search $offsets
} -returnCodes error -result {no offset for code 12}

test search-10 {end codes of equal offset fail} -body {
    trim::search [sparse_offsets 16 0.1]
} -returnCodes error -result {codes 0 and 31 give the same offset, so the DAC has no direction}

test monotonic-1 {a rising and a falling line pass} -body {
    trim::check_monotonic [line_offsets 0.6 -8.6]
    trim::check_monotonic [line_offsets -0.6 8.6]
} -result {}

test monotonic-2 {a code out of order fails} -body {
    set offsets [line_offsets 0.6 -8.6]
    dict set offsets 13 -1.6e-3
    trim::check_monotonic $offsets
} -returnCodes error -result {offset of code 13 does not follow code 12 in the DAC's direction}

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
    show [trim::figures [make_log [line_offsets 0.6 -10.6] -0.5e-3 1.3e-3]]
} -result {offset_raw_mv -1.000000 offset_trimmed_mv 0.200000 offset_temp_mv 1.300000 best_code 18 offset_step_mv 0.600000 range_margin_mv 8.000000 offset_cold_mv -0.500000 offset_hot_mv 1.300000}

test figures-3 {room temperature worst} -body {
    set figures [trim::figures [make_log [line_offsets 0.6 -10.6] 0.1e-3 -0.15e-3]]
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

test figures-5 {best code 0 and 31 at the ends of a rising and a falling line} -body {
    set low  [trim::figures [make_log [line_offsets 0.3 0.5] 0.4e-3 0.6e-3]]
    set high [trim::figures [make_log [line_offsets -0.3 10.0] 0.4e-3 0.6e-3]]
    list [dict get $low best_code] [format %.4f [dict get $low offset_trimmed_mv]] \
         [format %.4f [dict get $low range_margin_mv]] \
         [dict get $high best_code] [format %.4f [dict get $high offset_trimmed_mv]] \
         [format %.4f [dict get $high range_margin_mv]]
} -result {0 0.5000 -0.5000 31 0.7000 -0.7000}

test figures-6 {tie between neighbours in the log} -body {
    set figures [trim::figures [make_log [line_offsets 0.6 -8.1] 0.4e-3 0.6e-3]]
    list [dict get $figures best_code] [format %.4f [dict get $figures offset_trimmed_mv]]
} -result {14 0.3000}

# Logs of the deck, made by benches/trim.tcl through signoff sim
# signoff/tia.toml trim --corner tt --samples 30 (trim.log of tt and of
# tt_sample_13). The figures are those the bench printed before the search,
# when it solved all 32 codes.
test figures-7 {ngspice log at typical, cold worst} -body {
    trim::format_figures [trim::figures [read_case standin_tt.log]]
} -result "offset_raw_mv = -0.0000
offset_trimmed_mv = 0.0000
offset_temp_mv = 0.2827
best_code = 16
offset_step_mv = 0.3331
range_margin_mv = 5.0012
offset_cold_mv = 0.2827
offset_hot_mv = -0.2806"

test figures-8 {ngspice log of a mismatch sample, best code 12 above the code found} -body {
    trim::format_figures [trim::figures [read_case standin_sample13.log]]
} -result "offset_raw_mv = 1.4422
offset_trimmed_mv = 0.1092
offset_temp_mv = 0.6452
best_code = 12
offset_step_mv = 0.3303
range_margin_mv = 3.8563
offset_cold_mv = 0.6452
offset_hot_mv = -0.3204"

# ============================================================================
# Missing or garbled input
# ============================================================================

test garbled-1 {empty log} -body {
    trim::figures "\n\n"
} -returnCodes error -result {empty simulation log}

test garbled-2 {end code missing} -body {
    set log [reference_log]
    regsub {Doing analysis at TEMP = 27[^\n]*\n[^\n]*\ntrim_point code=31 [^\n]*\n[^\n]*\n[^\n]*\n} $log {} log
    trim::figures $log
} -returnCodes error -result {code 31 missing at 27 C}

test garbled-3 {duplicated code} -body {
    trim::figures "[reference_log][point_text 12 27 1e-3]\n"
} -returnCodes error -result {code 12 solved twice at 27 C}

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

# Made by benches/trim.tcl with tests/cases/trim_floating_fixture.spice in
# place of the fixture, at tt: trim.log and trim.stderr. Every op fell back
# to a transient op, and the log alone reads as a run, because ngspice
# writes the failure to its notes.
test garbled-9 {floating bench input, seen in the notes only} -body {
    set log [read_case standin_floating.log]
    list [catch {trim::figures $log}] \
         [catch {trim::run_figures $log [read_case standin_floating.stderr]} message] $message
} -result {0 1 {simulation failed: Warning: singular matrix:  check node in}}

test garbled-10 {point without its values} -body {
    set log [reference_log]
    regsub {trim_vref = [^\n]*\n(Doing analysis at TEMP = 27)} $log {\1} log
    trim::figures $log
} -returnCodes error -match glob -result {point code=0 temp=27.0 lacks trim_vref*}

test garbled-11 {value outside a point} -body {
    trim::figures "trim_out = 3.0e-01\n[reference_log]"
} -returnCodes error -result {value outside a point: "trim_out = 3.0e-01"}

test garbled-12 {point taken at another temperature than reported} -body {
    set log [reference_log]
    regsub {TEMP = 85.000000} $log {TEMP = 27.000000} log
    trim::figures $log
} -returnCodes error -result {point at 85.0 C follows an analysis at "27.0" C}

test garbled-13 {cold point missing} -body {
    set log [reference_log]
    regsub {Doing analysis at TEMP = -40[^\n]*\n[^\n]*\n[^\n]*\n[^\n]*\n[^\n]*\n} $log {} log
    trim::figures $log
} -returnCodes error -result {no point at -40 C}

test garbled-14 {hot point at another code than the best} -body {
    set log [reference_log]
    regsub {code=14 temp=85} $log {code=15 temp=85} log
    trim::figures $log
} -returnCodes error -result {point at 85 C is at code 15, not the best code 14}

test garbled-15 {deck and search disagree on the best code} -body {
    trim::figures [string map {"trim_best code=14" "trim_best code=15"} [reference_log]]
} -returnCodes error -result {deck chose code 15, search chose code 14}

test garbled-16 {best code line missing} -body {
    trim::figures [string map {"trim_best code=14" ""} [reference_log]]
} -returnCodes error -result {expected one trim_best line, found 0}

test garbled-17 {code out of range} -body {
    trim::figures "[reference_log][point_text 32 27 1e-3]\n"
} -returnCodes error -result {code 32 out of range}

# ============================================================================
# Search followed by the deck
# ============================================================================

test followed-1 {decision against the printed offset, in both directions} -body {
    set kept    [string map {"code=16 kept=0" "code=16 kept=1"} [reference_log]]
    set dropped [string map {"code=12 kept=1" "code=12 kept=0"} [reference_log]]
    list [catch {trim::figures $kept} message] $message \
         [catch {trim::figures $dropped} message] $message
} -result {1 {deck kept code 16 against its offset of 1000000000 pV} 1 {deck dropped code 12 against its offset of -1400000000 pV}}

test followed-2 {trial at another code than the search} -body {
    trim::figures [string map {"bit=4 code=12" "bit=4 code=4"} [reference_log]]
} -returnCodes error -result {deck tried code 4 for bit 4, the search tries code 12 for bit 4}

test followed-3 {trial missing} -body {
    trim::figures [string map {"trim_trial bit=1 code=15 kept=0\n" ""} [reference_log]]
} -returnCodes error -result {deck printed 4 trials, the search makes 5}

test followed-4 {garbled trial} -body {
    trim::figures [string map {"bit=2 code=14 kept=1" "bit=2 code=14 kept=yes"} [reference_log]]
} -returnCodes error -result {trial decision is not 0 or 1: "trim_trial bit=2 code=14 kept=yes"}

test followed-5 {decision printed before its point} -body {
    set trial "trim_trial bit=4 code=12 kept=1\n"
    set earlier "trim_trial bit=8 code=8 kept=1\n"
    set log [string map [list $trial ""] [reference_log]]
    trim::figures [string map [list $earlier "$earlier$trial"] $log]
} -returnCodes error -result {deck decided on code 12 before solving it}

test followed-6 {code found differs} -body {
    trim::figures [string map {"trim_found code=14" "trim_found code=15"} [reference_log]]
} -returnCodes error -result {deck found code 15, the search finds code 14}

test followed-7 {lower neighbour missing} -body {
    set log [reference_log]
    regsub {Doing analysis at TEMP = 27[^\n]*\n[^\n]*\ntrim_point code=13 [^\n]*\n[^\n]*\n[^\n]*\n} $log {} log
    trim::figures $log
} -returnCodes error -result {code 13 missing at room temperature}

test followed-8 {code solved outside the search} -body {
    set log [reference_log]
    set log [string map [list "trim_best code" "[point_text 22 27 4.6e-3]\ntrim_best code"] $log]
    trim::figures $log
} -returnCodes error -result {code 22 solved outside the search}

test followed-9 {simulated offsets out of order} -body {
    set room [line_offsets 0.6 -8.6]
    dict set room 31 -9.0e-3
    dict set room 0 -9.5e-3
    trim::figures [make_log $room -1.1e-3 0.9e-3]
} -returnCodes error -result {offset of code 31 does not follow code 16 in the DAC's direction}

# ============================================================================
# Deck
# ============================================================================

test deck-1 {includes in order, solver options, one parse} -body {
    set deck [trim::deck "trim test" {/a/header.spice /a/cells.spice}]
    list [regexp -all -inline {\.include "[^"]*"} $deck] \
         [regexp -all -inline -line {^\.option .*$} $deck] \
         [regexp -all -line {^\s*op$} $deck] \
         [regexp -all -line {^\s*reset$} $deck]
} -result {{{.include "/a/header.spice"} {.include "/a/cells.spice"}} {{.option klu noopiter}} 4 0}

test deck-2 {order of the search and every trim bit driven at every op} -body {
    set deck [trim::deck "trim test" {/a/header.spice}]
    list [regexp -all -inline -line {^foreach .*$} $deck] \
         [regexp -all -line {^\s*alter e\.x1\.xsrc\.etrim4 gain = \$&trim_bit$} $deck] \
         [regexp -all -line {^\s*alter e\.x1\.xsrc\.etrim0 gain = \$&trim_bit$} $deck]
} -result {{{foreach code 0 31 16} {foreach bit 16 8 4 2 1} {foreach side -1 1} {foreach code 15 17 14 18 13 19 12 20 11 21 10 22 9 23 8 24 7 25 6 26 5 27 4 28 3 29 2 30 1 31 0} {foreach celsius -40 85}} 4 4}

cleanupTests
