# ----------------------------------------------------------------------------
# figures.tcl : bench figures from the tables the decks write
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] complex.tcl]

namespace eval figures {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Step edges of step.sp: start, name, and windows from the start
    variable edges {
        5e-6   up_0
        8e-6   down_10
        15e-6  up_45
        18e-6  down_55
        25e-6  up_90
        28e-6  down_100
    }
    variable before_edge  {-200e-9 -10e-9}
    variable after_edge   {2.8e-6 2.99e-6}

    # Levels of ac.sp and loop.sp, as suffix and figure part
    variable levels {h0 high_0 h50 high_50 h90 high_90 l0 low_0 l50 low_50 l90 low_90}

    # Supply ramps and settling band of startup.sp
    variable ramp_ends    {slow 10e-6 fast 1e-6}
    variable settle_band  0.01

    # Supply averages of supply.sp
    variable supply_window {10e-6 20e-6}

    # Sampling instants of track.sp, and half an LSB of the 10-bit ADC
    variable track_settled {7.9e-6 8e-6}
    variable track_sample  8.005e-6
    variable track_end     11e-6
    variable adc_codes     1024
}

# ============================================================================
# Tables
# ============================================================================

# Columns of a wrdata table written with wr_singlescale and wr_vecnames, as
# a dict from each of NAMES to its values and "scale" to the first column.
# Names in COMPLEX take two columns and give {real imaginary} pairs. A table
# older than the file AFTER is left over from an earlier run and refused.
# With SCALE given, the first column must carry that name and rise.
proc figures::read_table {path names {complex {}} {after {}} {scale {}}} {
    variable number_pattern
    if {![file readable $path]} {
        error "cannot read $path"
    }
    if {$after ne "" && [file exists $after] && [file mtime $path] < [file mtime $after]} {
        error "$path is older than $after"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected {}
    foreach name $names {
        if {$name in $complex} {
            lappend expected $name $name
        } else {
            lappend expected $name
        }
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $expected || ($scale ne "" && [lindex $header 0] ne $scale)} {
        error "$path: header is \"$header\", not \"[concat [expr {$scale eq "" ? "(scale)" : $scale}] $expected]\""
    }
    if {[llength $lines] < 2} {
        error "$path holds no rows"
    }

    set table [dict create scale {}]
    foreach name $names {
        dict set table $name {}
    }
    set count [expr {[llength $expected] + 1}]
    set previous {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path: [llength $words] columns, not $count, in \"$line\""
        }
        foreach word $words {
            if {![regexp $number_pattern $word]} {
                error "$path: not a number: $word"
            }
        }
        set point [expr {double([lindex $words 0])}]
        if {$scale ne "" && $previous ne "" && $point <= $previous} {
            error "$path: $scale does not rise at [lindex $words 0]"
        }
        set previous $point
        dict lappend table scale $point
        set index 1
        foreach name $names {
            if {$name in $complex} {
                dict lappend table $name [list [expr {double([lindex $words $index])}] \
                    [expr {double([lindex $words [expr {$index + 1}]])}]]
                incr index 2
            } else {
                dict lappend table $name [expr {double([lindex $words $index])}]
                incr index
            }
        }
    }
    if {$scale ne "" && [llength [dict get $table scale]] < 2} {
        error "$path: fewer than two points"
    }
    return $table
}

# A figure that came out infinite or not a number is refused
proc figures::finite {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$name is not a finite number ($value)"
    }
    return $value
}

# ============================================================================
# Searches on one waveform
# ============================================================================

proc figures::interpolate {scale values x} {
    set last [expr {[llength $scale] - 1}]
    if {$last < 1 || $x < [lindex $scale 0] || $x > [lindex $scale $last]} {
        error "$x is outside the run"
    }
    for {set i 1} {$i <= $last} {incr i} {
        set x1 [lindex $scale $i]
        if {$x1 >= $x} {
            set x0 [lindex $scale [expr {$i - 1}]]
            set y0 [lindex $values [expr {$i - 1}]]
            set y1 [lindex $values $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
}

# Trapezoidal mean from FROM to TO, ends interpolated
proc figures::average {scale values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set points [list [list $from [figures::interpolate $scale $values $from]]]
    foreach x $scale y $values {
        if {$x > $from && $x < $to} {
            lappend points [list $x $y]
        }
    }
    lappend points [list $to [figures::interpolate $scale $values $to]]

    set area 0.0
    lassign [lindex $points 0] x0 y0
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
        set x0 $x1
        set y0 $y1
    }
    return [expr {$area / double($to - $from)}]
}

# Extreme over a window, SENSE max or min
proc figures::extreme {scale values from to sense} {
    set found [figures::interpolate $scale $values $from]
    foreach x $scale y $values {
        if {$x > $from && $x < $to} {
            set found [tcl::mathfunc::$sense $found $y]
        }
    }
    return [tcl::mathfunc::$sense $found [figures::interpolate $scale $values $to]]
}

# Scale where VALUES pass LEVEL, interpolated. EDGE is rise, fall or cross
# (either); WHICH is first or last. No crossing is an error, never a value.
proc figures::crossing {scale values level edge which} {
    set found {}
    set x0 [lindex $scale 0]
    set y0 [lindex $values 0]
    foreach x1 [lrange $scale 1 end] y1 [lrange $values 1 end] {
        set rise [expr {$y0 < $level && $y1 >= $level}]
        set fall [expr {$y0 > $level && $y1 <= $level}]
        if {($edge eq "rise" && $rise) || ($edge eq "fall" && $fall)
                || ($edge eq "cross" && ($rise || $fall))} {
            set found [expr {$x0 + ($level - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
            if {$which eq "first"} {
                return $found
            }
        }
        set x0 $x1
        set y0 $y1
    }
    if {$found eq ""} {
        error "no $edge through $level"
    }
    return $found
}

# Worst of a dict of figures: the largest (SENSE max) or smallest (min)
proc figures::worst {values sense} {
    set found {}
    dict for {name value} $values {
        figures::finite $name $value
        if {$found eq "" || ($sense eq "max" ? $value > $found : $value < $found)} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no values to take the worst of"
    }
    return $found
}

# ============================================================================
# Complex responses
# ============================================================================

proc figures::decibels {responses} {
    set result {}
    foreach value $responses {
        lassign $value re im
        lappend result [expr {20 * log10(hypot($re, $im))}]
    }
    return $result
}

# Phase in degrees, kept continuous from the first point as cph does
proc figures::phase {responses} {
    set result {}
    set previous {}
    foreach value $responses {
        lassign $value re im
        set angle [expr {atan2($im, $re)}]
        if {$previous ne ""} {
            set turns [expr {round(($previous - $angle) / (2 * acos(-1)))}]
            set angle [expr {$angle + 2 * acos(-1) * $turns}]
        }
        lappend result $angle
        set previous $angle
    }
    set degrees {}
    foreach angle $result {
        lappend degrees [expr {$angle * 180 / acos(-1)}]
    }
    return $degrees
}

# ============================================================================
# Step response
# ============================================================================

# Overshoot in percent of an edge starting at START: the level before it,
# the end of its plateau, and the peak beyond that end in the edge's sense
proc figures::edge_overshoot {scale values start} {
    variable before_edge
    variable after_edge
    lassign $before_edge b0 b1
    lassign $after_edge a0 a1
    set initial [figures::average $scale $values [expr {$start + $b0}] [expr {$start + $b1}]]
    set final   [figures::average $scale $values [expr {$start + $a0}] [expr {$start + $a1}]]
    if {$final == $initial} {
        error "no step at $start s"
    }
    if {$final > $initial} {
        set peak [figures::extreme $scale $values $start [expr {$start + $a1}] max]
        return [expr {100 * ($peak - $final) / ($final - $initial)}]
    }
    set peak [figures::extreme $scale $values $start [expr {$start + $a1}] min]
    return [expr {100 * ($final - $peak) / ($initial - $final)}]
}

proc figures::step {directory {after {}}} {
    variable edges
    set table [figures::read_table [file join $directory step.dat] {output_h output_l} {} $after]
    set time [dict get $table scale]

    set figures {}
    set worst {}
    foreach range {high low} column {output_h output_l} {
        set edge_values {}
        foreach {start name} $edges {
            set value [figures::edge_overshoot $time [dict get $table $column] $start]
            dict set edge_values $name $value
            lappend figures os_pct_${range}_$name $value
        }
        lappend worst overshoot_${range}_pct [figures::worst $edge_values max]
    }
    return [concat $figures $worst]
}

# ============================================================================
# Loop gain
# ============================================================================

# Loop gain of one probe from both injections (Middlebrook): TV from the
# voltage run, TI from the current through the series source in the current
# run, combined as (TV TI - 1) / (TV + TI + 2)
proc figures::loop_gain {a b current} {
    set result {}
    foreach va $a vb $b ic $current {
        set tv [complex::div [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
        set ti [complex::div $ic [list [expr {1 - [lindex $ic 0]}] [expr {-[lindex $ic 1]}]]]
        set numerator [complex::add [complex::mul $tv $ti] {-1 0}]
        set denominator [complex::add [complex::add $tv $ti] {2 0}]
        lappend result [complex::div $numerator $denominator]
    }
    return $result
}

# Crossover, margin and first-point gain
proc figures::margin {frequency gain} {
    set magnitude [figures::decibels $gain]
    set phase [figures::phase $gain]
    set crossover [figures::crossing $frequency $magnitude 0 fall first]
    set margin [expr {180 + [figures::interpolate $frequency $phase $crossover]}]
    return [list $crossover $margin [lindex $magnitude 0]]
}

proc figures::loop {directory {after {}}} {
    variable levels
    set voltage_names {}
    set current_names {}
    foreach {probe name} $levels {
        lappend voltage_names a_$probe b_$probe
        lappend current_names i_$probe
    }
    set voltage [figures::read_table [file join $directory loop_voltage.dat] \
        $voltage_names $voltage_names $after]
    set current [figures::read_table [file join $directory loop_current.dat] \
        $current_names $current_names $after]
    set frequency [dict get $voltage scale]
    if {$frequency ne [dict get $current scale]} {
        error "the two injections ran on different frequencies"
    }

    set margins {}
    set crossovers {}
    set gains {}
    foreach {probe name} $levels {
        set gain [figures::loop_gain [dict get $voltage a_$probe] [dict get $voltage b_$probe] \
            [dict get $current i_$probe]]
        if {[catch {figures::margin $frequency $gain} result]} {
            error "loop gain $probe: $result"
        }
        lassign $result crossover margin low
        dict set margins $name $margin
        dict set crossovers $name [expr {$crossover / 1e6}]
        dict set gains $name $low
    }

    set figures {}
    dict for {name value} $margins {
        lappend figures pm_${name}_deg $value
    }
    dict for {name value} $crossovers {
        lappend figures crossover_${name}_mhz $value
    }
    lappend figures loop_gain_high_db [dict get $gains high_0] loop_gain_low_db [dict get $gains low_0]
    foreach range {high low} {
        lappend figures pm_${range}_deg [figures::worst [dict filter $margins key ${range}_*] min]
    }
    return $figures
}

# ============================================================================
# Closed-loop bandwidth
# ============================================================================

# First fall 3 dB below the gain at the first frequency, and the rise of
# the largest gain above that first one
proc figures::bandwidth {frequency response} {
    set magnitude [figures::decibels $response]
    set reference [lindex $magnitude 0]
    set corner [figures::crossing $frequency $magnitude [expr {$reference - 3}] fall first]
    set peak [figures::extreme $frequency $magnitude [lindex $frequency 0] [lindex $frequency end] max]
    return [list $corner [expr {$peak - $reference}]]
}

proc figures::ac {directory {after {}}} {
    variable levels
    set names {}
    foreach {level name} $levels {
        lappend names z_$level
    }
    set table [figures::read_table [file join $directory ac.dat] $names $names $after]

    set bandwidths {}
    set peakings {}
    foreach {level name} $levels {
        if {[catch {figures::bandwidth [dict get $table scale] [dict get $table z_$level]} result]} {
            error "bandwidth $level: $result"
        }
        lassign $result corner peaking
        dict set bandwidths $name [expr {$corner / 1e6}]
        dict set peakings $name $peaking
    }

    set figures {}
    dict for {name value} $bandwidths {
        lappend figures bw_${name}_mhz $value
    }
    foreach range {high low} {
        lappend figures peaking_${range}_db [figures::worst [dict filter $peakings key ${range}_*] max]
    }
    foreach range {high low} {
        lappend figures bw_${range}_mhz [figures::worst [dict filter $bandwidths key ${range}_*] min]
    }
    return $figures
}

# ============================================================================
# Supply rejection
# ============================================================================

proc figures::psrr {directory {after {}}} {
    set table [figures::read_table [file join $directory psrr.dat] {gain_h gain_l} {gain_h gain_l} $after]
    set frequency [dict get $table scale]
    set figures {}
    set at_1m {}
    foreach range {high low} column {gain_h gain_l} {
        set gain [figures::decibels [dict get $table $column]]
        lappend figures psrr_${range}_100k_db [figures::interpolate $frequency $gain 100e3]
        set value [figures::interpolate $frequency $gain 1e6]
        lappend figures psrr_${range}_1m_db $value
        dict set at_1m $range $value
    }
    lappend figures psrr_1m_db [figures::worst $at_1m max]
    return $figures
}

# ============================================================================
# Operating points: transimpedance and full scale
# ============================================================================

# One operating point
proc figures::point {path names after} {
    set table [figures::read_table $path $names {} $after]
    if {[llength [dict get $table scale]] != 1} {
        error "$path holds more than one operating point"
    }
    set point {}
    foreach name $names {
        dict set point $name [lindex [dict get $table $name] 0]
    }
    return $point
}

# Slope of OUT against input current
proc figures::transimpedance {first second range} {
    set rise [expr {[dict get $second output_$range] - [dict get $first output_$range]}]
    set current [expr {[dict get $second input_$range] - [dict get $first input_$range]}]
    if {$current == 0} {
        error "both points at the same input current"
    }
    return [figures::finite z_$range [expr {$rise / $current}]]
}

proc figures::core {directory {after {}}} {
    set names {output_h output_l input_h input_l}
    set tenth [figures::point [file join $directory core_tenth.dat] $names $after]
    set half  [figures::point [file join $directory core_half.dat] $names $after]
    set z_h [figures::transimpedance $tenth $half h]
    set z_l [figures::transimpedance $tenth $half l]
    return [list z_high_kohm [expr {$z_h / 1e3}] z_low_kohm [expr {$z_l / 1e3}] \
        ratio [figures::finite ratio [expr {$z_h / $z_l}]]]
}

# The full-scale point is driven at 1/Z as the deck computed it; it must
# agree with Z here, or the error would be read at another current.
proc figures::dc {directory {after {}}} {
    set names {output_h output_l input_h input_l}
    foreach point {zero tenth half full} {
        set $point [figures::point [file join $directory dc_$point.dat] $names $after]
    }
    foreach range {h l} {
        set z [figures::transimpedance $tenth $half $range]
        set drive [expr {[dict get $full input_$range] * $z}]
        if {abs($drive - 1) > 1e-4} {
            error "full scale of range $range driven at [format %.6g $drive] V over Z, not 1 V"
        }
        set z_$range $z
        set error_$range [expr {100 * abs([dict get $full output_$range] - [dict get $zero output_$range] - 1)}]
    }
    return [list \
        z_high_kohm       [expr {$z_h / 1e3}] \
        z_low_kohm        [expr {$z_l / 1e3}] \
        ratio             [figures::finite ratio [expr {$z_h / $z_l}]] \
        fs_error_high_pct $error_h \
        fs_error_low_pct  $error_l \
        fs_input_high_ua  [expr {1e6 * [dict get $full input_h]}] \
        fs_input_low_ua   [expr {1e6 * [dict get $full input_l]}] \
        out_zero_high_v   [dict get $zero output_h] \
        out_zero_low_v    [dict get $zero output_l]]
}

# ============================================================================
# Trim DAC
# ============================================================================

# Unit from the end points, each of the 31 steps in LSB, their worst
# departure from one LSB and the smallest of them
proc figures::dac {directory {after {}}} {
    set table [figures::read_table [file join $directory dac.dat] {diff total idd} {} $after]
    set diff [dict get $table diff]
    set total [dict get $table total]
    if {[llength $diff] != 32} {
        error "dac.dat holds [llength $diff] codes, not 32"
    }
    set unit [figures::finite unit [expr {([lindex $diff 31] - [lindex $diff 0]) / 31.0 / 2}]]
    if {$unit == 0} {
        error "the DAC output does not change from code 0 to 31"
    }

    set steps {}
    set departures {}
    for {set code 0} {$code < 31} {incr code} {
        set step [expr {([lindex $diff [expr {$code + 1}]] - [lindex $diff $code]) / (2 * $unit)}]
        dict set steps $code $step
        dict set departures $code [expr {abs($step - 1)}]
    }

    set sum 0.0
    foreach value $total {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $total]}]
    set spread [expr {([tcl::mathfunc::max {*}$total] - [tcl::mathfunc::min {*}$total]) / $mean * 100}]
    return [list \
        unit_na          [expr {$unit * 1e9}] \
        total_na         [expr {$mean * 1e9}] \
        total_change_pct [figures::finite total_change_pct $spread] \
        dnl_lsb          [figures::worst $departures max] \
        min_step_lsb     [figures::worst $steps min] \
        idd_ua           [expr {[lindex [dict get $table idd] 16] * 1e6}]]
}

# ============================================================================
# Supply current
# ============================================================================

# Mean current drawn, worst of four
proc figures::supply {directory {after {}}} {
    variable supply_window
    set columns {i_h0 i_hf i_l0 i_lf}
    set table [figures::read_table [file join $directory supply.dat] $columns {} $after]
    set figures {}
    set drawn {}
    foreach column $columns name {high_zero high_full low_zero low_full} {
        set value [expr {-1e6 * [figures::average [dict get $table scale] [dict get $table $column] \
            {*}$supply_window]}]
        dict set drawn $name $value
        lappend figures idd_${name}_ua $value
    }
    lappend figures idd_ua [figures::worst $drawn max]
    return $figures
}

# ============================================================================
# Range switches
# ============================================================================

# Resistances at the end of the sweep (1.4 V) and the worst over it
proc figures::switch {directory {after {}}} {
    set columns {force_h force_l sense_h sense_l}
    set table [figures::read_table [file join $directory switch.dat] $columns {} $after]
    foreach column $columns {
        set $column [dict get $table $column]
    }
    return [list \
        force_1v4_ohm [figures::worst [list h [lindex $force_h end] l [lindex $force_l end]] max] \
        force_max_ohm [figures::worst [list h [tcl::mathfunc::max {*}$force_h] \
                                            l [tcl::mathfunc::max {*}$force_l]] max] \
        sense_max_ohm [figures::worst [list h [tcl::mathfunc::max {*}$sense_h] \
                                            l [tcl::mathfunc::max {*}$sense_l]] max]]
}

# ============================================================================
# Start-up and track time
# ============================================================================

# Instant at which the values enter the band for good, interpolated between
# the last point outside it and the next; 0 if no point is outside, and the
# last point if the values end outside
proc figures::last_outside {scale values expected band} {
    set last ""
    set index 0
    foreach y $values {
        if {abs($y - $expected) > $band} {
            set last $index
        }
        incr index
    }
    if {$last eq ""} {
        return 0.0
    }
    if {$last == [llength $values] - 1} {
        return [lindex $scale $last]
    }
    lassign [lrange $scale $last [expr {$last + 1}]] x0 x1
    set d0 [expr {abs([lindex $values $last] - $expected)}]
    set d1 [expr {abs([lindex $values [expr {$last + 1}]] - $expected)}]
    return [expr {$x0 + ($x1 - $x0) * ($d0 - $band) / ($d0 - $d1)}]
}

# Expected levels come from the deck (VREF plus the input current times the
# replica units), taken at the end of the run. Each ramp is timed from its
# own end, and a channel that never settles reads the whole run after it.
proc figures::startup {directory {after {}}} {
    variable ramp_ends
    variable settle_band
    set columns {}
    foreach prefix {output expect} {
        foreach ramp [dict keys $ramp_ends] {
            lappend columns ${prefix}_high_$ramp ${prefix}_low_$ramp
        }
    }
    set table [figures::read_table [file join $directory startup.dat] $columns {} $after]
    set time [dict get $table scale]

    set settles {}
    set misses {}
    set figures {}
    dict for {ramp ramp_end} $ramp_ends {
        set lasts {}
        foreach range {high low} {
            set name ${range}_$ramp
            set out [dict get $table output_$name]
            set expected [lindex [dict get $table expect_$name] end]
            dict set lasts $range [figures::last_outside $time $out $expected $settle_band]
            dict set misses $name [expr {1e3 * abs([lindex $out end] - $expected)}]
            dict set finals $name [lindex $out end]
        }
        set settle [expr {max(1e6 * ([figures::worst $lasts max] - $ramp_end), 0)}]
        dict set settles $ramp $settle
        lappend figures settle_${ramp}_us $settle
    }
    return [list \
        settle_us      [figures::worst $settles max] \
        {*}$figures \
        final_error_mv [figures::worst $misses max] \
        final_high_v   [dict get $finals high_slow] \
        final_low_v    [dict get $finals low_slow]]
}

# Settled level just before the sample, then the last time the sampled
# level is half an LSB away from it
proc figures::track {directory {after {}}} {
    variable track_settled
    variable track_sample
    variable track_end
    variable adc_codes
    set columns {output_h output_l sample_h sample_l}
    set table [figures::read_table [file join $directory track.dat] $columns {} $after]
    set time [dict get $table scale]
    set half_lsb [expr {0.5 / $adc_codes}]

    set figures {}
    set tracks {}
    set ends {}
    foreach range {high low} suffix {h l} {
        set final [figures::average $time [dict get $table output_$suffix] {*}$track_settled]
        set error {}
        foreach value [dict get $table sample_$suffix] {
            lappend error [expr {abs($value - $final)}]
        }
        if {[catch {figures::crossing $time $error $half_lsb cross last} last]} {
            error "track $range: the sample never comes within half an LSB"
        }
        lappend figures final_${range}_v $final
        lappend tracks track_${range}_ns [expr {($last - $track_sample) * 1e9}]
        lappend ends end_error_${range}_lsb \
            [expr {[figures::interpolate $time $error $track_end] * $adc_codes}]
    }
    return [concat $figures $tracks $ends]
}

# ============================================================================
# Printing
# ============================================================================

proc figures::text {figures} {
    set lines {}
    foreach {name value} $figures {
        lappend lines [format "%s = %.10g" $name [figures::finite $name $value]]
    }
    return [join $lines \n]
}

# Figures of BENCH from the tables of the signoff run in SIGNOFF_DIR
proc figures::main {bench} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {$bench ni {step loop ac psrr core dc dac supply switch startup track}} {
        error "no figures for a bench named \"$bench\""
    }
    set directory $::env(SIGNOFF_DIR)
    puts [figures::text [figures::$bench $directory [file join $directory run.sp]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/figures.tcl BENCH"
        exit 1
    }
    if {[catch {figures::main [lindex $argv 0]} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
