# ----------------------------------------------------------------------------
# figures.test : bench figures on circuits of known answer
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure figures.tcl]

# ============================================================================
# Helpers
# ============================================================================

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The .control block of a bench deck, as the bench runs it
proc control_block {bench} {
    set text [read_text [file join $::root benches $bench.sp]]
    if {![regexp {(?w)^\.control$.*?^\.endc$} $text block]} {
        error "no control block in $bench.sp"
    }
    return $block
}

# Circuit of case NAME with its @markers@ filled, under the control block of
# BENCH, run by ngspice in a fresh folder, which is returned
proc run_case {name bench markers} {
    set directory [makeDirectory run_[incr ::run_count]]
    set circuit [read_text [file join $::here cases figures_$name.sp]]
    set mapping {}
    dict for {marker value} $markers {
        lappend mapping @$marker@ $value
    }
    set circuit [string map $mapping $circuit]
    if {[regexp {@[a-z_0-9]+@} $circuit marker]} {
        error "unfilled marker $marker in figures_$name.sp"
    }
    set deck [file join $directory $bench.sp]
    write_text $deck "$name case under the $bench control block\n$circuit\n[control_block $bench]\n.end\n"

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck > [file join $directory run.log] 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    set log [read_text [file join $directory run.log]]
    if {[regexp -line {^.*([Ee]rror|[Ww]arning).*$} $log line]} {
        error "ngspice on $name: $line"
    }
    return $directory
}

# Table written as wrdata does, from a scale and columns of equal length
proc write_table {path names scale args} {
    set lines [list " scale [join $names]"]
    foreach x $scale {
        lappend lines " [format %.8e $x]"
    }
    foreach column $args {
        set index 1
        foreach value $column {
            lset lines $index "[lindex $lines $index] [format %.8e $value]"
            incr index
        }
    }
    write_text $path "[join $lines \n]\n"
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc overshoot {zeta} {
    return [expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta * $zeta))}]
}

# Exact two-pole loop of the loop case: crossover in Hz and margin in deg
proc two_pole_margin {gain p1 p2} {
    set low 1e3
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    set f [expr {sqrt($low * $high)}]
    return [list $f [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]]
}

# Magnitude in dB of the RC and RLC low-passes of the ac case
proc low_pass_db {kind corner zeta f} {
    set u [expr {double($f) / $corner}]
    if {$kind eq "rc"} {
        return [expr {-10 * log10(1 + $u * $u)}]
    }
    return [expr {-10 * log10((1 - $u * $u) ** 2 + (2 * $zeta * $u) ** 2)}]
}

# First fall of a low-pass through 3 dB below its gain at 1 kHz
proc low_pass_corner {kind corner zeta} {
    set level [expr {[low_pass_db $kind $corner $zeta 1e3] - 3}]
    set f 1e3
    while {[low_pass_db $kind $corner $zeta [expr {$f * 1.001}]] > $level} {
        set f [expr {$f * 1.001}]
    }
    set low $f
    set high [expr {$f * 1.001}]
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {0.5 * ($low + $high)}]
        if {[low_pass_db $kind $corner $zeta $f] > $level} {
            set low $f
        } else {
            set high $f
        }
    }
    return $f
}

proc low_pass_peaking {zeta} {
    return [expr {-20 * log10(2 * $zeta * sqrt(1 - $zeta * $zeta))}]
}

# ============================================================================
# Tables and searches
# ============================================================================

test table-missing {a table the deck never wrote fails} -body {
    figures::step [makeDirectory empty]
} -returnCodes error -match glob -result {cannot read *step.dat}

test table-nan {a value that is no number fails} -setup {
    set directory [makeDirectory nan]
    write_text [file join $directory step.dat] " time output_h output_l\n 0 1 1\n 1e-6 nan 1\n"
} -body {
    figures::step $directory
} -returnCodes error -match glob -result {*not a number: nan}

test table-header {columns under other names fail} -setup {
    set directory [makeDirectory header]
    write_text [file join $directory step.dat] " time output_l output_h\n 0 1 1\n"
} -body {
    figures::step $directory
} -returnCodes error -match glob -result {*header is "* output_l output_h"*}

test table-stale {a table older than the deck is left from another run} -setup {
    set directory [makeDirectory stale]
    set table [file join $directory step.dat]
    write_text $table " time output_h output_l\n 0 1 1\n"
    file mtime $table [expr {[clock seconds] - 60}]
    write_text [file join $directory run.sp] "deck\n"
} -body {
    figures::step $directory [file join $directory run.sp]
} -returnCodes error -match glob -result {*older than*}

test crossing-none {a level never crossed is an error, not a value} -body {
    figures::crossing {1 2 3 4} {5 4 3 2} 1 fall first
} -returnCodes error -result {no fall through 1}

test crossing-first-last {first and last crossings, interpolated} -body {
    list [figures::crossing {0 1 2 3 4} {0 2 0 2 0} 1 fall first] \
        [figures::crossing {0 1 2 3 4} {0 2 0 2 0} 1 cross last] \
        [figures::crossing {0 1 2 3 4} {0 2 0 2 0} 1 rise first]
} -result {1.5 3.5 0.5}

test average-window {trapezoidal mean with interpolated ends} -body {
    near [figures::average {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} -result 1

test worst-orders {worst in either position and sense} -body {
    list [figures::worst {a 1 b 3 c 2} max] [figures::worst {a 3 b 1 c 2} max] \
        [figures::worst {a 1 b 3 c 2} min] [figures::worst {a 3 b 2 c 1} min]
} -result {3 3 1 1}

test worst-infinite {an infinite value is refused, not ranked} -body {
    figures::worst [list a 1 b Inf] max
} -returnCodes error -match glob -result {b is not a finite number*}

# ============================================================================
# Step: overshoot per edge, worst per range
# ============================================================================

# Up edges of the high range ring more than its down edges, and the other
# way round in the low range
set step_dampings {zeta_up_h 0.3 zeta_down_h 0.5 zeta_up_l 0.6 zeta_down_l 0.4}

test step-edges {each edge reads the damping of its own sense} -setup {
    set figures [figures::step [run_case step step $step_dampings]]
} -body {
    set wrong {}
    foreach range {high low} suffix {h l} {
        foreach edge {up_0 down_10 up_45 down_55 up_90 down_100} {
            set sense [lindex [split $edge _] 0]
            set expected [overshoot [dict get $step_dampings zeta_${sense}_$suffix]]
            set value [dict get $figures os_pct_${range}_$edge]
            if {![near $value $expected 0.05]} {
                lappend wrong $range $edge $value $expected
            }
        }
    }
    set wrong
} -result {}

test step-worst {worst edge per range, up in one and down in the other} -setup {
    set figures [figures::step [run_case step step $step_dampings]]
} -body {
    list [near [dict get $figures overshoot_high_pct] [overshoot 0.3] 0.05] \
        [near [dict get $figures overshoot_low_pct] [overshoot 0.4] 0.05]
} -result {1 1}

test step-flat {an edge that does not move fails} -setup {
    set directory [makeDirectory flat]
    set time {}
    set level {}
    for {set i 0} {$i <= 320} {incr i} {
        lappend time [expr {$i * 1e-7}]
        lappend level 0.3
    }
    write_table [file join $directory step.dat] {output_h output_l} $time $level $level
} -body {
    figures::step $directory
} -returnCodes error -match glob -result {no step at 5e-6*}

# ============================================================================
# Loop: Middlebrook probe on two-pole loops
# ============================================================================

# Second poles per level, the least margin first in the high range and last
# in the low range
set loop_poles {high_0 8e6 high_50 20e6 high_90 40e6 low_0 30e6 low_50 15e6 low_90 6e6}

test loop-margin {margin and crossover of each level} -setup {
    set figures [figures::loop [run_case loop loop {gm_h0 1}]]
} -body {
    set wrong {}
    dict for {level p2} $loop_poles {
        lassign [two_pole_margin 1000 10e3 $p2] crossover margin
        set pm [dict get $figures pm_${level}_deg]
        set fc [dict get $figures crossover_${level}_mhz]
        if {![near $pm $margin 0.05] || ![near $fc [expr {$crossover / 1e6}] [expr {$crossover * 2e-9}]]} {
            lappend wrong $level $pm $margin $fc
        }
    }
    lappend wrong [near [dict get $figures loop_gain_high_db] \
        [expr {60 - 10 * log10(1 + 0.01)}] 0.01]
} -result {1}

test loop-worst {least margin per range, first and last} -setup {
    set figures [figures::loop [run_case loop loop {gm_h0 1}]]
} -body {
    list [expr {[dict get $figures pm_high_deg] == [dict get $figures pm_high_0_deg]}] \
        [expr {[dict get $figures pm_low_deg] == [dict get $figures pm_low_90_deg]}] \
        [near [dict get $figures pm_high_deg] [lindex [two_pole_margin 1000 10e3 8e6] 1] 0.05]
} -result {1 1 1}

test loop-no-crossover {a loop gain below 0 dB fails the bench} -body {
    figures::loop [run_case loop loop {gm_h0 0.0005}]
} -returnCodes error -result {loop gain h0: no fall through 0}

# ============================================================================
# AC: -3 dB frequency and peaking
# ============================================================================

set ac_levels {
    high_0  {rc  1.0e6 0}
    high_50 {rc  1.5e6 0}
    high_90 {rlc 3e6   0.5}
    low_0   {rlc 5e6   0.35}
    low_50  {rc  4e6   0}
    low_90  {rc  2.5e6 0}
}

test ac-corner {first fall 3 dB below 1 kHz, RC and RLC} -setup {
    set figures [figures::ac [run_case ac ac {fc_l50 4e6}]]
} -body {
    set wrong {}
    dict for {level shape} $ac_levels {
        set expected [expr {[low_pass_corner {*}$shape] / 1e6}]
        set value [dict get $figures bw_${level}_mhz]
        if {![near $value $expected [expr {$expected * 1e-3}]]} {
            lappend wrong $level $value $expected
        }
    }
    set wrong
} -result {}

test ac-worst {least bandwidth and most peaking per range, both orders} -setup {
    set figures [figures::ac [run_case ac ac {fc_l50 4e6}]]
} -body {
    list [expr {[dict get $figures bw_high_mhz] == [dict get $figures bw_high_0_mhz]}] \
        [expr {[dict get $figures bw_low_mhz] == [dict get $figures bw_low_90_mhz]}] \
        [near [dict get $figures peaking_high_db] [low_pass_peaking 0.5] 0.02] \
        [near [dict get $figures peaking_low_db] [low_pass_peaking 0.35] 0.02]
} -result {1 1 1 1}

test ac-no-corner {a level that never falls 3 dB fails the bench} -body {
    figures::ac [run_case ac ac {fc_l50 1e9}]
} -returnCodes error -match glob -result {bandwidth l50: no fall through *}

# ============================================================================
# Supply rejection
# ============================================================================

proc psrr_db {k fc m f} {
    set h [complex::div [list $k 0] [list 1 [expr {$f / $fc}]]]
    lassign $h re im
    return [expr {20 * log10(hypot($re - $m, $im))}]
}

test psrr-points {gain at 100 kHz and 1 MHz against the local ground} -setup {
    set figures [figures::psrr [run_case psrr psrr {k_h 0.05 k_l 0.01}]]
} -body {
    list [near [dict get $figures psrr_high_100k_db] [psrr_db 0.05 300e3 1e-3 100e3] 1e-3] \
        [near [dict get $figures psrr_high_1m_db] [psrr_db 0.05 300e3 1e-3 1e6] 1e-3] \
        [near [dict get $figures psrr_low_100k_db] [psrr_db 0.01 500e3 0 100e3] 1e-3] \
        [near [dict get $figures psrr_low_1m_db] [psrr_db 0.01 500e3 0 1e6] 1e-3]
} -result {1 1 1 1}

test psrr-worst {worse range at 1 MHz, both orders} -body {
    set first [figures::psrr [run_case psrr psrr {k_h 0.05 k_l 0.01}]]
    set second [figures::psrr [run_case psrr psrr {k_h 0.001 k_l 0.5}]]
    list [expr {[dict get $first psrr_1m_db] == [dict get $first psrr_high_1m_db]}] \
        [expr {[dict get $second psrr_1m_db] == [dict get $second psrr_low_1m_db]}]
} -result {1 1}

# ============================================================================
# DC and core: transimpedance, ratio and full-scale error
# ============================================================================

# OUT = zero + R I + K (R I)^2 read at 10% and 50% of FS, then driven at 1/Z
proc bent_figures {r k fs} {
    set z [expr {$r * (1 + 0.6 * $k * $r * $fs)}]
    set step [expr {$r / $z}]
    return [list $z [expr {100 * abs($step + $k * $step * $step - 1)}]]
}

set bends {r_h 202e3 k_h 0.002 r_l 19.9e3 k_l -0.003}

test dc-known {Z, ratio and full-scale error of a bent transfer} -setup {
    set figures [figures::dc [run_case dc dc $bends]]
} -body {
    lassign [bent_figures 202e3 0.002 [expr {1 / 200e3}]] z_h error_h
    lassign [bent_figures 19.9e3 -0.003 [expr {1 / 20e3}]] z_l error_l
    list [near [dict get $figures z_high_kohm] [expr {$z_h / 1e3}] 1e-4] \
        [near [dict get $figures z_low_kohm] [expr {$z_l / 1e3}] 1e-5] \
        [near [dict get $figures ratio] [expr {$z_h / $z_l}] 1e-5] \
        [near [dict get $figures fs_error_high_pct] $error_h 1e-3] \
        [near [dict get $figures fs_error_low_pct] $error_l 1e-3] \
        [near [dict get $figures fs_input_high_ua] [expr {1e6 / $z_h}] 1e-4] \
        [near [dict get $figures fs_input_low_ua] [expr {1e6 / $z_l}] 1e-3] \
        [near [dict get $figures out_zero_high_v] 0.31 1e-9] \
        [near [dict get $figures out_zero_low_v] 0.29 1e-9]
} -result {1 1 1 1 1 1 1 1 1}

test dc-drive {a full-scale point driven away from 1/Z fails} -setup {
    set directory [makeDirectory drive]
    set names {output_h output_l input_h input_l}
    foreach {point out_h out_l in_h in_l} {
        zero  0.3 0.3 0     0
        tenth 0.4 0.4 0.5e-6 5e-6
        half  0.8 0.8 2.5e-6 25e-6
        full  1.3 1.3 5.5e-6 50e-6
    } {
        write_table [file join $directory dc_$point.dat] $names 0 $out_h $out_l $in_h $in_l
    }
} -body {
    figures::dc $directory
} -returnCodes error -result {full scale of range h driven at 1.1 V over Z, not 1 V}

test core-known {Z and ratio from the core bench's two points} -setup {
    set figures [figures::core [run_case dc core $bends]]
} -body {
    lassign [bent_figures 202e3 0.002 [expr {1 / 200e3}]] z_h
    lassign [bent_figures 19.9e3 -0.003 [expr {1 / 20e3}]] z_l
    list [near [dict get $figures z_high_kohm] [expr {$z_h / 1e3}] 1e-4] \
        [near [dict get $figures ratio] [expr {$z_h / $z_l}] 1e-5]
} -result {1 1}

# ============================================================================
# Trim DAC
# ============================================================================

test dac-backward-step {the carry step runs backward, -0.525 LSB} -setup {
    set figures [figures::dac [run_case dac dac {}]]
} -body {
    set unit [expr {(62 * 50e-9 - 150e-9) / 62}]
    set backward [expr {(100e-9 - 150e-9) / (2 * $unit)}]
    list [near [dict get $figures unit_na] [expr {$unit * 1e9}] 1e-4] \
        [near [dict get $figures min_step_lsb] $backward 1e-5] \
        [near [dict get $figures dnl_lsb] [expr {1 - $backward}] 1e-5] \
        [near [dict get $figures total_na] 1815.5 1e-3] \
        [near [dict get $figures total_change_pct] [expr {31e-9 / 1815.5e-9 * 100}] 1e-4] \
        [near [dict get $figures idd_ua] 3.6 1e-4]
} -result {1 1 1 1 1 1}

# Unit steps of 100 nA with one short step, early or late
proc short_step_table {directory short} {
    set codes {}
    set diff {}
    set level 0.0
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
        if {$code == $short} {
            set level [expr {$level - 20e-9}]
        } elseif {$code > 0} {
            set level [expr {$level + 100e-9}]
        }
        lappend diff $level
    }
    write_table [file join $directory dac.dat] {diff total idd} $codes $diff \
        [lrepeat 32 1.8e-6] [lrepeat 32 3.6e-6]
}

test dac-orders {smallest step found early and late} -setup {
    short_step_table [makeDirectory early] 1
    short_step_table [makeDirectory late] 31
} -body {
    set early [figures::dac [file join [temporaryDirectory] early]]
    set late [figures::dac [file join [temporaryDirectory] late]]
    list [expr {[dict get $early min_step_lsb] < 0}] \
        [near [dict get $early min_step_lsb] [dict get $late min_step_lsb] 1e-9] \
        [near [dict get $early dnl_lsb] [dict get $late dnl_lsb] 1e-9]
} -result {1 1 1}

# ============================================================================
# Supply current
# ============================================================================

test supply-known {mean of each supply over the window, worst of four} -body {
    set first [figures::supply [run_case supply supply {i_h0 300u i_hf 250u i_l0 260u i_lf 240u}]]
    set second [figures::supply [run_case supply supply {i_h0 240u i_hf 250u i_l0 260u i_lf 310u}]]
    list [near [dict get $first idd_high_zero_ua] 300 0.01] \
        [near [dict get $first idd_high_full_ua] 250 0.01] \
        [near [dict get $first idd_low_zero_ua] 260 0.01] \
        [near [dict get $first idd_low_full_ua] 240 0.01] \
        [near [dict get $first idd_ua] 300 0.01] \
        [near [dict get $second idd_ua] 310 0.01]
} -result {1 1 1 1 1 1}

# ============================================================================
# Range switches
# ============================================================================

test switch-known {gate resistances, the worse range in either order} -body {
    set first [figures::switch [run_case switch switch {force_h 150 force_l 90 sense_h 400 sense_l 700}]]
    set second [figures::switch [run_case switch switch {force_h 80 force_l 210 sense_h 900 sense_l 300}]]
    list [near [dict get $first force_1v4_ohm] 150 1e-3] \
        [near [dict get $first force_max_ohm] 150 1e-3] \
        [near [dict get $first sense_max_ohm] 700 1e-3] \
        [near [dict get $second force_1v4_ohm] 210 1e-3] \
        [near [dict get $second sense_max_ohm] 900 1e-3]
} -result {1 1 1 1 1}

test switch-sweep {worst over the sweep apart from the value at 1.4 V} -setup {
    set directory [makeDirectory sweep]
    write_table [file join $directory switch.dat] {force_h force_l sense_h sense_l} \
        {0.3 0.8 1.4} {120 180 140} {100 110 130} {500 650 600} {400 420 410}
} -body {
    figures::switch $directory
} -result {force_1v4_ohm 140.0 force_max_ohm 180.0 sense_max_ohm 650.0}

# ============================================================================
# Start-up and track time
# ============================================================================

test band-entry-interpolated {entry into the band between two coarse points} -body {
    list [figures::last_outside {0 1 2 3} {1.0 0.5 0.0 0.0} 0 0.25] \
        [figures::last_outside {0 1 2 3} {-1.0 -0.5 0.0 0.0} 0 0.25] \
        [figures::last_outside {0 1 2 3} {0.1 0.5 0.0 0.3} 0 0.25] \
        [figures::last_outside {0 1 2 3} {0.1 0.2 0.0 0.1} 0 0.25]
} -result {1.5 1.5 3 0.0}

# Start-up case with the slow channels leaving VREF at START_SLOW
proc startup_case {tau_hs tau_ls tau_hf tau_lf {start_slow 10e-6}} {
    figures::startup [run_case startup startup [list tau_hs $tau_hs tau_ls $tau_ls \
        tau_hf $tau_hf tau_lf $tau_lf start_s $start_slow]]
}

test startup-known {time after each ramp until OUT stays in 10 mV, worst ramp, both orders} -body {
    set fast_worse [startup_case 0.5e-6 1e-6 2e-6 0.4e-6]
    set slow_worse [startup_case 0.5e-6 3e-6 1e-6 0.4e-6]
    list [near [dict get $fast_worse settle_slow_us] [expr {log(50)}] 0.02] \
        [near [dict get $fast_worse settle_fast_us] [expr {2 * log(50)}] 0.02] \
        [near [dict get $fast_worse settle_us] [expr {2 * log(50)}] 0.02] \
        [near [dict get $slow_worse settle_slow_us] [expr {3 * log(50)}] 0.02] \
        [near [dict get $slow_worse settle_fast_us] [expr {log(50)}] 0.02] \
        [near [dict get $slow_worse settle_us] [expr {3 * log(50)}] 0.02] \
        [near [dict get $fast_worse final_error_mv] 3 1e-4] \
        [near [dict get $fast_worse final_high_v] 0.803 1e-7] \
        [near [dict get $fast_worse final_low_v] 0.8 1e-7]
} -result {1 1 1 1 1 1 1 1 1}

test startup-high-range {the high range settling last sets the figure} -body {
    set figures [startup_case 3e-6 0.5e-6 0.4e-6 0.2e-6]
    near [dict get $figures settle_slow_us] [expr {3 * log(0.503 / 0.013)}] 0.02
} -result 1

test startup-inside-ramp {a channel settled before the slow ramp ends reads 0 there, the fast ramp gives its time} -body {
    set figures [startup_case 0.5e-6 0.5e-6 0.5e-6 0.5e-6 2e-6]
    list [dict get $figures settle_slow_us] \
        [near [dict get $figures settle_fast_us] [expr {0.5 * log(50)}] 0.02] \
        [near [dict get $figures settle_us] [expr {0.5 * log(50)}] 0.02]
} -result {0 1 1}

test startup-never {OUT that never settles reads the whole run after its ramp} -body {
    set figures [startup_case 0.5e-6 0.5e-6 100e-6 0.5e-6]
    near [dict get $figures settle_us] 39 0.02
} -result 1

test startup-missing-column {a table without the fast ramp fails} -setup {
    set directory [makeDirectory startup_short]
    write_table [file join $directory startup.dat] \
        {output_high_slow output_low_slow expect_high_slow expect_low_slow} \
        {0 1e-5 2e-5} {0.3 0.8 0.8} {0.3 0.8 0.8} {0.8 0.8 0.8} {0.8 0.8 0.8}
} -body {
    figures::startup $directory
} -returnCodes error -match glob -result {*startup.dat: header is *not *output_high_fast*}

# Last time in ns after the sample that the ringing approach of the track
# case's high range is half an LSB from its level
proc ringing_last {tau} {
    set half_lsb [expr {0.5 / 1024}]
    set x 3000.0
    while {1.3 * exp(-$x / $tau) * abs(cos(2 * acos(-1) * 5e-3 * $x)) < $half_lsb} {
        set x [expr {$x - 0.05}]
    }
    set low $x
    set high [expr {$x + 0.05}]
    for {set i 0} {$i < 40} {incr i} {
        set x [expr {0.5 * ($low + $high)}]
        if {1.3 * exp(-$x / $tau) * abs(cos(2 * acos(-1) * 5e-3 * $x)) < $half_lsb} {
            set high $x
        } else {
            set low $x
        }
    }
    return $x
}

test track-known {last time the sample is half an LSB away} -setup {
    set figures [figures::track [run_case track track {tau_h 50e-9 tau_l 25e-9}]]
} -body {
    set half_lsb [expr {0.5 / 1024}]
    list [near [dict get $figures track_high_ns] [ringing_last 50] 0.5] \
        [near [dict get $figures track_low_ns] [expr {25 * log(1.2 / $half_lsb)}] 0.5] \
        [near [dict get $figures final_high_v] 1.3 1e-7] \
        [near [dict get $figures final_low_v] 1.2 1e-7] \
        [near [dict get $figures end_error_high_lsb] 0 1e-3]
} -result {1 1 1 1 1}

test track-never {a sample that never comes within half an LSB fails} -body {
    figures::track [run_case track track {tau_h 50e-9 tau_l 1e-6}]
} -returnCodes error -result {track low: the sample never comes within half an LSB}

cleanupTests
