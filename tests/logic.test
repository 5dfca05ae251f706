# ----------------------------------------------------------------------------
# logic.test : summary lines of the range_ctrl benches
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches logic.tcl]

# ============================================================================
# Summary lines
# ============================================================================

test summary-known {figures of a clean run, other lines passed over} -body {
    logic::summary [join {
        "READY rises 2978, 2933 of them timed exactly; sense swaps 4872"
        "failed checks: model 0, force 0, ready 0, settle 0, sense 0"
        "SUMMARY range_ctrl_tb cases=233 checks=1564931 failed=0"
        "range_ctrl_tb.sv:428: \$finish called at 22237650000 (1ps)"
    } \n] range_ctrl_tb {cases checks failed}
} -result {cases 233 checks 1564931 failed 0}

test summary-failed {a count of failures is read as it stands} -body {
    dict get [logic::summary "SUMMARY range_ctrl_reset_tb runs=6 checks=4080 unknowns=126\n" \
        range_ctrl_reset_tb {runs checks unknowns}] unknowns
} -result 126

test summary-garbled {a summary line that does not parse fails} -body {
    logic::summary "SUMMARY range_ctrl_tb cases=233 checks=15649 failed=\n" \
        range_ctrl_tb {cases checks failed}
} -returnCodes error -match glob -result {garbled summary line from range_ctrl_tb:*}

test summary-reordered {keys out of order fail} -body {
    logic::summary "SUMMARY range_ctrl_tb checks=15649 cases=233 failed=0\n" \
        range_ctrl_tb {cases checks failed}
} -returnCodes error -match glob -result {garbled summary line*}

test summary-missing {no summary line fails, never reads as zero} -body {
    logic::summary "FAIL 4200.0 ns, low to high: READY is 1, model 0\nrange_ctrl_tb: time limit reached\n" \
        range_ctrl_tb {cases checks failed}
} -returnCodes error -result {range_ctrl_tb printed no summary line}

test summary-other-bench {the reset bench's line is not the main bench's} -body {
    logic::summary "SUMMARY range_ctrl_reset_tb runs=6 checks=4080 unknowns=0\n" \
        range_ctrl_tb {cases checks failed}
} -returnCodes error -result {range_ctrl_tb printed no summary line}

test summary-repeated {two summary lines fail} -body {
    logic::summary [string repeat "SUMMARY range_ctrl_tb cases=1 checks=5 failed=0\n" 2] \
        range_ctrl_tb {cases checks failed}
} -returnCodes error -result {range_ctrl_tb printed 2 summary lines}

# ============================================================================
# READY's fan-in
# ============================================================================

set cells [logic::cell_pins [deck::read_text [file join $here cases ready_cells.v]]]
set gates [deck::read_text [file join $here cases ready_gates.v]]

test cells-known {pin directions from the blackbox form} -body {
    dict get $cells sky130_fd_sc_hd__dfrtp_1
} -result {Q output CLK input D input RESET_B input}

test cells-none {a text without cells fails} -body {
    logic::cell_pins "// nothing here\n"
} -returnCodes error -result {no cell declarations in the pin directions}

test fan-in-clean {READY behind the second stage only} -body {
    logic::ready_fan_in $gates $cells
} -result {sources {RST_N done range_sync target} forbidden {RANGE range_meta} read {}}

test fan-in-first-stage {READY compared with the first stage} -body {
    dict get [logic::ready_fan_in [string map {.A(range_sync) .A(range_meta)} $gates] $cells] read
} -result range_meta

test fan-in-pin {READY gated by the pin through logic} -body {
    dict get [logic::ready_fan_in [string map {.B(done) .B(RANGE)} $gates] $cells] read
} -result RANGE

test fan-in-cell-unknown {a cell without pin directions fails} -body {
    logic::ready_fan_in [string map {"dfrtp_1 _8_" "dfrtp_4 _8_"} $gates] $cells
} -returnCodes error -result {no pin directions for the cell sky130_fd_sc_hd__dfrtp_4 of _8_}

test fan-in-undriven {a net without a driver fails} -body {
    logic::ready_fan_in [string map {.Q(done) .Q(finished)} $gates] $cells
} -returnCodes error -result {the net done has no driver}

cleanupTests
