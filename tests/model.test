# ----------------------------------------------------------------------------
# model.test : model parameter fit and bandwidth error
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model.tcl]

proc near {a b {tolerance 0.01}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

set pi [expr {acos(-1)}]

# Frequencies from 1 Hz to 1 GHz, POINTS a decade, exact at every decade
proc sweep {points} {
    set frequencies {}
    for {set k 0} {$k <= 9 * $points} {incr k} {
        lappend frequencies [expr {10 ** (double($k) / $points)}]
    }
    return $frequencies
}

# Table of one complex response built by SCRIPT from the variable s (jw)
proc response_table {names scripts {points 20}} {
    set table [dict create frequency [sweep $points]]
    foreach name $names {
        dict set table $name {}
    }
    foreach frequency [dict get $table frequency] {
        set s [list 0 [expr {2 * $::pi * $frequency}]]
        foreach name $names script $scripts {
            dict lappend table $name [apply [list {s f} $script] $s $frequency]
        }
    }
    return $table
}

# ============================================================================
# Open loop, two poles of known answer
# ============================================================================
# A0 = 3000, GBW = 40 MHz (first pole 13.3 kHz), second pole 120 MHz

proc two_pole {s f} {
    set p1 [expr {40e6 / 3000}]
    set one [fit::add {1 0} [list 0 [expr {$f / $p1}]]]
    set two [fit::add {1 0} [list 0 [expr {$f / 120e6}]]]
    return [fit::div {3000 0} [fit::mul $one $two]]
}

test open-loop-known {A0, GBW and second pole of a two-pole response} -body {
    set result [fit::open_loop [response_table gain {{two_pole $s $f}}] gain]
    list [near [dict get $result a0] 3000] [near [dict get $result gbw] 40e6] \
        [near [dict get $result f2] 120e6]
} -result {1 1 1}

test open-loop-halved {a halved gain-bandwidth is seen as such} -body {
    set table [response_table gain {{two_pole [fit::mul {2 0} $s] [expr {2 * $f}]}}]
    set result [fit::open_loop $table gain]
    list [near [dict get $result a0] 3000] [near [dict get $result gbw] 20e6] \
        [near [dict get $result f2] 60e6]
} -result {1 1 1}

test open-loop-inverted {a response that starts at 180 degrees fails} -body {
    fit::open_loop [response_table gain {{fit::mul {-1 0} [two_pole $s $f]}}] gain
} -returnCodes error -match glob -result {*not below its first pole}

# ============================================================================
# OTA elements of known answer
# ============================================================================

set ota_known {
    gm1 335e-6  fmirror 18e6  ro1 290e3   c1 0.7e-12  cc 1.3e-12  rz 5.3e3
    gm2 3.9e-3  ro2 15e3      c2 0.7e-12  cinn 0.26e-12
}

proc miller {s} {
    dict with ::ota_known {}
    return [fit::div [fit::mul $s [list $cc 0]] [fit::add {1 0} [fit::mul $s [list [expr {$rz * $cc}] 0]]]]
}

proc ota_table {known} {
    set ::ota_known $known
    return [response_table {y_gm1 y11 y21 y22 y_cc y_inn} {
        {dict with ::ota_known {}
         set mirror [fit::div {1 0} [fit::add {1 0} [list 0 [expr {$f / $fmirror}]]]]
         fit::mul [list [expr {$gm1 / 2}] 0] [fit::add {1 0} $mirror]}
        {dict with ::ota_known {}
         fit::add [list [expr {1 / $ro1}] [expr {[lindex $s 1] * $c1}]] [miller $s]}
        {dict with ::ota_known {}
         fit::sub [list $gm2 0] [miller $s]}
        {dict with ::ota_known {}
         fit::add [list [expr {1 / $ro2}] [expr {[lindex $s 1] * $c2}]] [miller $s]}
        {miller $s}
        {dict with ::ota_known {}
         list 0 [expr {[lindex $s 1] * $cinn}]}
    } 10]
}

proc noise_table {white corner} {
    set table [dict create frequency [sweep 10] en {}]
    foreach frequency [dict get $table frequency] {
        dict lappend table en [expr {sqrt($white * $white * (1 + $corner / $frequency))}]
    }
    return $table
}

set ota_figures {{itrim_na = -55} {swing_low_v = 0.004} {swing_high_v = 1.76}}

test ota-known {every OTA element comes back from its admittances} -body {
    set known $ota_known
    set fitted [fit::ota [ota_table $known] [noise_table 12e-9 35e3] $ota_figures]
    set result {}
    foreach {name value} $known {
        lappend result $name [near [dict get $fitted $name] $value 1e-3]
    }
    lappend result en [near [dict get $fitted en] 12e-9 1e-3] \
        fcorner [near [dict get $fitted fcorner] 35e3 1e-3] \
        itrim [near [dict get $fitted itrim] -55e-9 1e-3]
} -result {gm1 1 fmirror 1 ro1 1 c1 1 cc 1 rz 1 gm2 1 ro2 1 c2 1 cinn 1 en 1 fcorner 1 itrim 1}

test ota-doubled-miller {a doubled Miller capacitor is seen as such} -body {
    set known [dict replace $ota_known cc 2.6e-12]
    set fitted [fit::ota [ota_table $known] [noise_table 12e-9 35e3] $ota_figures]
    list [near [dict get $fitted cc] 2.6e-12] [near [dict get $fitted c1] 0.7e-12] \
        [near [dict get $fitted c2] 0.7e-12]
} -result {1 1 1}

test ota-no-mirror {a transconductance with no mirror pole fails} -body {
    set table [ota_table $ota_known]
    set flat {}
    foreach value [dict get $table y_gm1] {
        lappend flat [list 335e-6 0]
    }
    dict set table y_gm1 $flat
    fit::ota $table [noise_table 12e-9 35e3] $ota_figures
} -returnCodes error -match glob -result {*no mirror pole*}

test ota-empty-swing {swing limits in the wrong order fail} -body {
    fit::ota [ota_table $ota_known] [noise_table 12e-9 35e3] \
        {{itrim_na = 0} {swing_low_v = 1.76} {swing_high_v = 0.004}}
} -returnCodes error -result {output swing is empty}

test ota-missing-figure {a missing trim figure fails} -body {
    fit::ota [ota_table $ota_known] [noise_table 12e-9 35e3] \
        {{swing_low_v = 0.004} {swing_high_v = 1.76}}
} -returnCodes error -result {no figure itrim_na}

test noise-rising {noise that rises with frequency fails} -body {
    set table [noise_table 12e-9 35e3]
    dict set table en [lreverse [dict get $table en]]
    fit::noise $table en
} -returnCodes error -match glob -result {*does not fall*}

# ============================================================================
# Feedback network of known answer
# ============================================================================

proc feedback_table {known} {
    set names {}
    set scripts {}
    foreach range {high low} {
        foreach name {i_in v_rng i_force i_sense v_sense y_in i_return} {
            lappend names ${name}_$range
        }
        set values [dict get $known $range]
        set zf "fit::div {[dict get $values rf] 0} \[fit::add {1 0} \[fit::mul \$s {[expr {[dict get $values rf] * [dict get $values cf]}] 0}\]\]"
        set force [list [dict get $values rforce] 0]
        set sense [list [dict get $values rsense] 0]
        set through "fit::div {1 0} \[fit::add {$force} \[$zf\]\]"
        set parallel "fit::div {1 0} \[fit::add \[fit::div {1 0} {$force}\] \[fit::div {1 0} \[$zf\]\]\]"
        set sensed "fit::div {1 0} \[fit::add {$sense} \[$parallel\]\]"
        lappend scripts \
            $through \
            "fit::mul \[$zf\] \[$through\]" \
            $through \
            $sensed \
            "fit::mul \[$parallel\] \[$sensed\]" \
            "fit::add \[fit::mul \$s {[dict get $values cin] 0}\] \[$through\]" \
            $through
    }
    return [response_table $names $scripts 40]
}

set feedback_known {
    high {rf 200e3 cf 0.6e-12 rforce 44 rsense 220 cin 0.2e-12}
    low  {rf 20e3  cf 2.3e-12 rforce 44 rsense 220 cin 0.23e-12}
}

test feedback-known {both ranges come back from the network's admittances} -body {
    set fitted [fit::feedback [feedback_table $feedback_known]]
    set result {}
    dict for {range values} $feedback_known {
        dict for {name value} $values {
            lappend result ${name}_$range [near [dict get $fitted ${name}_$range] $value]
        }
    }
    set result
} -result {rf_high 1 cf_high 1 rforce_high 1 rsense_high 1 cin_high 1 rf_low 1 cf_low 1 rforce_low 1 rsense_low 1 cin_low 1}

test feedback-ranges-apart {unequal ranges in the other order stay apart} -body {
    set swapped [dict create high [dict get $feedback_known low] low [dict get $feedback_known high]]
    set fitted [fit::feedback [feedback_table $swapped]]
    list [near [dict get $fitted rf_high] 20e3] [near [dict get $fitted cf_high] 2.3e-12] \
        [near [dict get $fitted rf_low] 200e3] [near [dict get $fitted cf_low] 0.6e-12]
} -result {1 1 1 1}

# ============================================================================
# Crossings, interpolation and the error figure
# ============================================================================

test crossing-falling {first fall through a level} -body {
    fit::crossing {1 10 100 1000} {4 3 1 0} 2
} -result [expr {10 * sqrt(10)}]

test crossing-rising {first rise through a level} -body {
    fit::crossing {1 10 100 1000} {0 1 3 4} 2
} -result [expr {10 * sqrt(10)}]

test crossing-first {the first of two crossings is taken} -body {
    fit::crossing {1 10 100 1000} {0 4 0 4} 2
} -result [expr {sqrt(10)}]

test crossing-none {a level never reached fails} -body {
    fit::crossing {1 10 100} {0 1 1.5} 2
} -returnCodes error -result {no crossing of 2}

test at-outside {a frequency outside the table fails} -body {
    fit::at [dict create frequency {1 10} gain {{1 0} {2 0}}] gain 20
} -returnCodes error -match glob -result {*outside the table of gain}

test error-above {model above the transistors} -body {
    near [fit::error_pct 1.1 1.0] 10 1e-9
} -result 1

test error-below {model below the transistors, still a magnitude} -body {
    near [fit::error_pct 0.9 1.0] 10 1e-9
} -result 1

test error-no-transistor {a missing transistor bandwidth fails} -body {
    fit::error_pct 1.0 0
} -returnCodes error -match glob -result {*not positive}

# ============================================================================
# Deviation from a straight line
# ============================================================================
# The least-squares line of x^2 over 0 to 1 is x - 1/6, so a bow of
# 0.01 x^2 leaves 0.01/6 at both ends

proc bowed {bow} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 1000} {incr k} {
        set x [expr {$k / 1000.0}]
        lappend xs $x
        lappend ys [expr {0.3 + $x + $bow * $x * $x}]
    }
    return [list $xs $ys]
}

test line-bow-up {a bow upwards} -body {
    near [fit::line_deviation {*}[bowed 0.01]] [expr {0.01 / 6}]
} -result 1

test line-bow-down {the same bow downwards gives the same magnitude} -body {
    near [fit::line_deviation {*}[bowed -0.01]] [expr {0.01 / 6}]
} -result 1

test line-straight {a straight line deviates by nothing} -body {
    expr {[fit::line_deviation {*}[bowed 0]] < 1e-12}
} -result 1

test line-too-short {two points make no test of a line} -body {
    fit::line_deviation {0 1} {0 1}
} -returnCodes error -match glob -result {*three or more points*}

# ============================================================================
# Tables and figures
# ============================================================================

test table-read {a wrdata table of two complex vectors} -body {
    set table [fit::read_table [file join $here cases model_table.dat] {gain y_cc} 1]
    lassign [lindex [dict get $table y_cc] 2] real imaginary
    list [dict get $table frequency] [lindex [dict get $table gain] 1] \
        [near $real 5e-6 1e-9] [near $imaginary 6e-6 1e-9]
} -result {{1000.0 10000.0 100000.0} {1.0 -1.0} 1 1}

test table-garbled {a table with a word that is no number fails} -body {
    fit::read_table [file join $here cases model_table_garbled.dat] {gain y_cc} 1
} -returnCodes error -match glob -result {*not a number: nan}

test table-short-row {a row that lacks a column fails} -body {
    set path [makeFile " frequency a a\n 1 2 3\n 10 4\n" short.dat]
    fit::read_table $path a 1
} -returnCodes error -match glob -result {*2 columns, not 3*}

test table-header {a table of other vectors fails} -body {
    fit::read_table [file join $here cases model_table.dat] {gain y_gm1} 1
} -returnCodes error -match glob -result {*header is*}

test table-falling {frequencies that do not rise fail} -body {
    set path [makeFile " frequency a\n 10 2\n 1 3\n" falling.dat]
    fit::read_table $path a 0
} -returnCodes error -match glob -result {*frequency does not rise at 1}

test table-missing {a missing table fails} -body {
    fit::read_table [file join $here cases no_such_table.dat] a 0
} -returnCodes error -match glob -result {cannot read *}

test figure-garbled {a figure that is no number fails} -body {
    fit::figure {{gm1_us = nan}} gm1_us
} -returnCodes error -result {figure gm1_us is not a number: nan}

test parameters-round-trip {printed parameters read back to their values} -body {
    set parameters [dict merge [dict remove $ota_known cinn] \
        {itrim -55e-9 vol 0.004 voh 1.76 en 12e-9 fcorner 35e3 cout 30e-15}]
    dict for {range values} $feedback_known {
        dict for {name value} $values {
            dict set parameters ${name}_$range $value
        }
    }
    set back [fit::parse_parameters [fit::format_parameters $parameters]]
    set worst 0
    dict for {name value} $parameters {
        set worst [expr {max($worst, abs([dict get $back $name] - $value) / abs($value))}]
    }
    expr {$worst < 1e-5}
} -result 1

test capacitance-in {capacitors on one net of a subcircuit are summed} -body {
    set text ".subckt top A OUT\nc1 OUT 0 30f\nc2 A OUT 10f\nc3 A 0 5f\n.ends\n"
    expr {abs([model::capacitance_in $text top out] - 40e-15) < 1e-20}
} -result 1

cleanupTests
