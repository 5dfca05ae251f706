# ----------------------------------------------------------------------------
# datasheet.test : results tables and figures of the datasheet
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root datasheet datasheet.tcl]
set case [file join $here cases datasheet]

# ============================================================================
# Spec tables
# ============================================================================

test table-rows {rows keyed by the header, empty cells kept} -body {
    set rows [datasheet::read_table [file join $case spec table.md]]
    list [llength $rows] [dict get [lindex $rows 0] worst] [dict get [lindex $rows 0] where] \
        [dict get [lindex $rows 1] worst] [dict get [lindex $rows 1] status]
} -result {2 3.0083 ff_hot_rchigh {} {not measured}}

test table-missing {a missing table fails} -body {
    datasheet::read_table [file join $case spec nothing.md]
} -returnCodes error -match glob -result {no results table*}

test table-garbled {a row with a cell too few fails} -body {
    set path [makeFile "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n| ratio | at least 9.9 | 10.0 | | met |\n" garbled.md]
    datasheet::read_table $path
} -returnCodes error -match glob -result {garbled row*}

test table-header {a file of another shape fails} -body {
    set path [makeFile "row,where,value\nratio,tt,10\n" values.md]
    datasheet::read_table $path
} -returnCodes error -match glob -result {not a table line*}

# ============================================================================
# Bench figures and worst values
# ============================================================================

test figure-corners {one value per run folder} -body {
    datasheet::bench_figure $case track run.log track_high_ns
} -result {ss_hot_rclow 512.0 tt 427.5}

test figure-missing {a figure absent from a log fails} -body {
    datasheet::bench_figure $case track run.log track_mid_ns
} -returnCodes error -match glob -result {no figure track_mid_ns*}

test figure-no-bench {a bench with no runs fails} -body {
    datasheet::bench_figure $case range command.log settle_error_pct
} -returnCodes error -match glob -result {no runs of the range bench*}

test worst-max-both-orders {largest value in either order} -body {
    list [datasheet::worst {tt 427.5 ss_hot_rclow 512.0} max] \
        [datasheet::worst {ss_hot_rclow 512.0 tt 427.5} max]
} -result {{512.0 ss_hot_rclow} {512.0 ss_hot_rclow}}

test worst-min-both-orders {smallest value in either order} -body {
    list [datasheet::worst {tt 209.6 ss_hot_rclow 198.1} min] \
        [datasheet::worst {ss_hot_rclow 198.1 tt 209.6} min]
} -result {{198.1 ss_hot_rclow} {198.1 ss_hot_rclow}}

test worst-empty {no values fails} -body {
    datasheet::worst {} max
} -returnCodes error -match glob -result {no values*}

# ============================================================================
# Results table
# ============================================================================

test results-columns {schematic joined by row, model column where given} -body {
    set rows [datasheet::read_table [file join $case spec table.md]]
    set text [datasheet::results_table $rows [lrange $rows 0 0] {{low-range -3 dB bandwidth} {2.9 (tt)}}]
    lrange [split $text \n] 11 17
} -result {{   * - low-range -3 dB bandwidth} {     - at least 2} {     - MHz} {     - 3.0083 (ff_hot_rchigh)} {     - 3.0083 (ff_hot_rchigh)} {     - 2.9 (tt)} {     - met}}

test row-two-sided {a two-sided row shows its span, a one-sided row its worst} -body {
    set two {row ratio limit {at least 9.9, at most 10.1} worst 10.025 where {tt sample 9} least 9.98 greatest 10.025}
    set one {row bw limit {at least 2} worst 3.1 where tt least 3.1 greatest 6.2}
    list [datasheet::row_figure $two] [datasheet::row_figure $one]
} -result {{9.98 to 10.025} {3.1 (tt)}}

test sigma-known {sample sigma of a known set} -body {
    format %.6f [datasheet::sigma {2 4 4 4 5 5 7 9}]
} -result 2.138090

test sigma-short {one value has no sigma} -body {
    datasheet::sigma {1.0}
} -returnCodes error -match glob -result {a sigma needs*}

test corner-table {a row per corner, locked corners first} -body {
    set text [datasheet::corner_table $case track run.log {
        track_high_ns "High (ns)" %.0f
        track_low_ns  "Low (ns)"  %.1f
    }]
    lrange [split $text \n] 7 end
} -result {{   * - tt} {     - 428} {     - 209.6} {   * - ss_hot_rclow} {     - 512} {     - 198.1}}

test corner-table-no-samples {mismatch samples of a bench are left out of its corner table} -body {
    set text [datasheet::corner_table $case dc post.log {
        z_high_kohm      "High Z (kOhm)"      %.2f
        fs_input_high_ua "High full scale (uA)" %.3f
    }]
    lrange [split $text \n] 7 end
} -result {{   * - tt} {     - 199.96} {     - 5.001} {   * - ss_cold_rclow} {     - 164.20} {     - 6.090}}

test samples-only {corner runs are left out of the sample figures} -body {
    datasheet::samples [dict create tt 1.0 tt_sample_1 2.0 ss_hot_rclow 3.0 tt_sample_12 4.0]
} -result {tt_sample_1 2.0 tt_sample_12 4.0}

cleanupTests
