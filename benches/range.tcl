# ----------------------------------------------------------------------------
# range.tcl : range change driven by the synthesised range_ctrl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]
source [file join $root measure figures.tcl]
source [file join $root benches logic.tcl]

namespace eval range {
    variable full_scale    1.0
    variable band          0.01
    variable period        100e-9
    variable levels        {0 10 100}
    variable signals       {clk range ready fhi flo shi slo out0 out1 out2}
}

# ============================================================================
# Waveform file
# ============================================================================

# Columns of the deck's wrdata table as a dict from time and each of
# SIGNALS to its values. A table older than the file AFTER is refused.
proc range::waves {path signals {after {}}} {
    set table [figures::read_table $path [lmap signal $signals {string cat v( $signal )}] {} $after]
    set waves [dict create time [dict get $table scale]]
    foreach signal $signals {
        dict set waves $signal [dict get $table v($signal)]
    }
    if {[llength [dict get $waves time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $waves
}

proc range::column {waves name} {
    if {![dict exists $waves $name]} {
        error "no $name in the waveforms"
    }
    return [dict get $waves $name]
}

# ============================================================================
# Measures
# ============================================================================

# Times at which VALUES cross LEVEL in DIRECTION (rise or fall), linearly
# interpolated
proc range::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$previous < $level && $value >= $level}]
        } elseif {$direction eq "fall"} {
            set hit [expr {$previous > $level && $value <= $level}]
        } else {
            error "direction must be rise or fall, not $direction"
        }
        if {$hit} {
            lappend found [expr {$previous_time + ($level - $previous) \
                * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# First crossing after AFTER
proc range::crossing_after {times values level direction after what} {
    foreach time [range::crossings $times $values $level $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error "no $direction of $what after [format %.4g $after] s"
}

# Last crossing at or before BEFORE
proc range::crossing_before {times values level direction before what} {
    set last ""
    foreach time [range::crossings $times $values $level $direction] {
        if {$time <= $before} {
            set last $time
        }
    }
    if {$last eq ""} {
        error "no $direction of $what before [format %.4g $before] s"
    }
    return $last
}

# Value at TIME, linearly interpolated
proc range::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [format %.4g $time] s is outside the record"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach next_time $times value $values {
        if {$next_time >= $time} {
            if {$next_time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) \
                * ($time - $previous_time) / ($next_time - $previous_time)}]
        }
        set previous_time $next_time
        set previous $value
    }
}

# Time after FROM at which VALUES enter the band of FINAL +- BAND for good:
# zero if they never leave it after FROM, an error if they end outside it
proc range::settle_time {times values final band from} {
    if {abs([lindex $values end] - $final) > $band} {
        error "the output ends outside the band ([lindex $values end] V against [format %.6g $final] V)"
    }
    set last $from
    set previous_time ""
    foreach time $times value $values {
        if {$time > $from && $previous_time ne ""} {
            if {abs($value - $final) > $band} {
                set last $time
            } elseif {abs($previous - $final) > $band} {
                set edge [expr {$previous > $final ? $final + $band : $final - $band}]
                set entry [expr {$previous_time + ($edge - $previous) \
                    * ($time - $previous_time) / ($value - $previous)}]
                set last [expr {max($entry, $from)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    return [expr {$last - $from}]
}

# Name and value of the largest entry of a dict
proc range::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to take the worst of"
    }
    set best_name ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {$best_name eq "" || $value > $best} {
            set best_name $name
            set best $value
        }
    }
    return [list $best_name $best]
}

# Figures of one change of range on one channel. DIRECTION up takes the
# RANGE rise, FLO as the old force switch and the high-range FINAL value.
proc range::change {waves out direction final vdd} {
    variable full_scale
    variable band
    variable period
    set times [range::column $waves time]
    set half [expr {$vdd / 2.0}]
    if {$direction eq "up"} {
        set edge rise
        set old flo
    } elseif {$direction eq "down"} {
        set edge fall
        set old fhi
    } else {
        error "direction must be up or down, not $direction"
    }

    set request [range::crossing_after $times [range::column $waves range] $half $edge 0 RANGE]
    set opening [range::crossing_after $times [range::column $waves $old] $half fall $request [string toupper $old]]
    set ready [range::crossing_after $times [range::column $waves ready] $half rise $request READY]
    set clock [range::column $waves clk]
    set ready_edge [range::crossing_before $times $clock $half rise $ready "the clock"]
    set open_edge [range::crossing_before $times $clock $half rise $opening "the clock"]

    set output [range::column $waves $out]
    set sample [range::value_at $times $output $ready_edge]

    # The settling record ends at the next change of RANGE
    set back [expr {$edge eq "rise" ? "fall" : "rise"}]
    set last [expr {[llength $times] - 1}]
    foreach time [range::crossings $times [range::column $waves range] $half $back] {
        if {$time > $request} {
            set last [lsearch -real -sorted -increasing -bisect $times $time]
            break
        }
    }
    set settle [range::settle_time [lrange $times 0 $last] [lrange $output 0 $last] \
        $final [expr {$band * $full_scale}] $opening]

    return [dict create \
        error_pct [expr {100.0 * abs($sample - $final) / $full_scale}] \
        settle_us [expr {1e6 * $settle}] \
        ready_us  [expr {1e6 * ($ready - $request)}] \
        window_us [expr {1e6 * ($ready_edge - $opening)}] \
        cycles    [expr {round(($ready_edge - $open_edge) / $period)}]]
}

# Edges of VALUES as {start end} pairs: each crossing of 10% of VDD in
# DIRECTION paired with the next crossing of 90%. A start that turns back
# through 10% first is a runt, and a crossing of 90% with no start before
# it is a dip; neither is an edge. A start that does neither fails.
proc range::edges {times values vdd direction} {
    set back [expr {$direction eq "rise" ? "fall" : "rise"}]
    if {$direction eq "rise"} {
        lassign {0.1 0.9} first second
    } else {
        lassign {0.9 0.1} first second
    }
    set starts [range::crossings $times $values [expr {$first * $vdd}] $direction]
    set ends [range::crossings $times $values [expr {$second * $vdd}] $direction]
    set returns [range::crossings $times $values [expr {$first * $vdd}] $back]
    set edges {}
    foreach start $starts {
        set end [range::first_after $ends $start]
        set return [range::first_after $returns $start]
        if {$end eq "" && $return eq ""} {
            error "an edge at [format %.4g [expr {$start * 1e6}]] us does not cross from 10% to 90%"
        }
        if {$end ne "" && ($return eq "" || $end < $return)} {
            lappend edges [list $start $end]
        }
    }
    return $edges
}

# First of the sorted TIMES after AFTER, or an empty string
proc range::first_after {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}

# Slowest 10% to 90% edge of the enables in ns, and the largest excursion
# of an enable from its rail outside its own edges in V, from FROM on. The
# record before reset is released is left out of the excursion, because the
# operating point can leave the flip-flops between states for the first
# nanosecond.
proc range::enable_edge {waves vdd {from 0}} {
    set times [range::column $waves time]
    set slowest 0.0
    set glitch 0.0
    foreach name {fhi flo shi slo} {
        set values [range::column $waves $name]
        set edges {}
        foreach direction {rise fall} {
            if {[catch {range::edges $times $values $vdd $direction} found]} {
                error "[string toupper $name]: $found"
            }
            lappend edges {*}$found
        }
        if {[llength $edges] == 0} {
            error "[string toupper $name] never switches"
        }
        foreach edge $edges {
            lassign $edge start end
            set slowest [expr {max($slowest, 1e9 * ($end - $start))}]
        }
        foreach time $times value $values {
            set inside 0
            foreach edge $edges {
                lassign $edge start end
                if {$time >= $start && $time <= $end} {
                    set inside 1
                    break
                }
            }
            if {!$inside && $time >= $from} {
                set glitch [expr {max($glitch, min(abs($value), abs($vdd - $value)))}]
            }
        }
    }
    return [list $slowest $glitch]
}

# ============================================================================
# Stimulus
# ============================================================================

proc range::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Logic level of a source value: 0 V or the supply
proc range::level {text} {
    if {$text eq "{vdd}"} {
        return 1
    }
    if {[range::spice_number $text] == 0} {
        return 0
    }
    error "a logic source holds $text, neither 0 nor {vdd}"
}

# Arguments of the pulse or pwl of the source NAME in the deck TEXT
proc range::source {text name kind} {
    set found [regexp -all -inline -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+$kind\\s*\\((\[^)\]*)\\)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "the deck holds [expr {[llength $found] / 2}] $kind sources named $name, not one"
    }
    return [regexp -all -inline {\S+} [lindex $found 1]]
}

# Edges of a pwl as {time direction} pairs, each at the middle of its ramp
proc range::pwl_edges {values name} {
    if {[llength $values] < 4 || [llength $values] % 2} {
        error "the pwl of $name is not a list of time and value pairs"
    }
    set edges {}
    set previous_time ""
    foreach {time value} $values {
        set time [range::spice_number $time]
        set level [range::level $value]
        if {$previous_time ne "" && $level != $previous} {
            lappend edges [list [expr {($previous_time + $time) / 2.0}] \
                [expr {$level ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous $level
    }
    return $edges
}

# Clock, reset and RANGE timing of the deck TEXT in seconds, each edge at
# the middle of its ramp, and the end of the transient
proc range::stimulus {text} {
    set clock [range::source $text vclk pulse]
    if {[llength $clock] != 7} {
        error "the clock pulse has [llength $clock] values, not 7"
    }
    lassign [lmap value $clock {
        expr {[string match "{*}" $value] ? [range::level $value] : [range::spice_number $value]}
    }] low high delay rise fall width period
    if {$low != 0 || $high != 1} {
        error "the clock does not pulse from 0 to the supply"
    }

    set reset [range::pwl_edges [range::source $text vrst pwl] reset]
    if {[llength $reset] != 1 || [lindex $reset 0 1] ne "rise"} {
        error "reset must be released once and never asserted again: [list $reset]"
    }
    set range [range::pwl_edges [range::source $text vrange pwl] RANGE]
    if {[llength $range] != 2 || [lindex $range 0 1] ne "rise" || [lindex $range 1 1] ne "fall"} {
        error "RANGE must rise once and then fall once: [list $range]"
    }

    if {![regexp -line -nocase {^tran\s+\S+\s+(\S+)} $text -> stop]} {
        error "the deck holds no tran line"
    }
    return [dict create \
        clock_delay   [expr {$delay + $rise / 2.0}] \
        period        $period \
        reset_release [lindex $reset 0 0] \
        range_rise    [lindex $range 0 0] \
        range_fall    [lindex $range 1 0] \
        stop          [range::spice_number $stop]]
}

# ============================================================================
# Settling count of the gate netlist
# ============================================================================

# Rising clock edges from the opening to READY in each direction, from the
# output of range_count_tb
proc range::gate_counts {output} {
    set counts [logic::summary $output range_count_tb {up down}]
    dict for {direction count} $counts {
        if {$count == 0} {
            error "range_count_tb counted no clock edge from the opening to READY ($direction)"
        }
    }
    return $counts
}

# range_count_tb on the gate netlist with the kit's functional cell models,
# under the deck's STIMULUS
proc range::count_gates {root directory stimulus} {
    set cells [deck::environment PDK_ROOT]/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set netlist [file join $root build logic range_ctrl.v]
    set options {-Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1}
    foreach {key name} {clock_delay CLOCK_DELAY period PERIOD reset_release RESET_RELEASE
                        range_rise RANGE_RISE range_fall RANGE_FALL stop STOP} {
        lappend options -Prange_count_tb.$name=[format %.4f [expr {1e9 * [dict get $stimulus $key]}]]
    }
    set output [logic::simulate $directory range_count_tb [list \
        [file join $root rtl range_count_tb.sv] $netlist $cells/primitives.v $cells/sky130_fd_sc_hd.v] \
        $options]
    return [range::gate_counts $output]
}

# The settling count of case NAME against the gate netlist's for its direction
proc range::check_count {name figures counts} {
    set direction [lindex [split $name _] 0]
    if {![dict exists $counts $direction]} {
        error "no gate netlist count for the $direction change of $name"
    }
    set cycles [dict get $figures cycles]
    set expected [dict get $counts $direction]
    if {$cycles != $expected} {
        error "READY rose $cycles clock cycles after the opening in $name, where the gate netlist counts $expected in Icarus"
    }
}

# ============================================================================
# Figures
# ============================================================================

# Final output of each case from the figures of the operating-point deck
proc range::finals {figures} {
    variable levels
    set finals [dict create]
    foreach direction {up down} name {high low} {
        foreach level $levels index {0 1 2} {
            set key final_${name}_$index
            set line [lsearch -inline -glob $figures "$key = *"]
            if {$line eq ""} {
                error "the final-value deck printed no $key"
            }
            set value [lindex $line 2]
            if {![string is double -strict $value]} {
                error "$key is not a number: $value"
            }
            dict set finals ${direction}_$level $value
        }
    }
    return $finals
}

# Lines of figures for every case of the waveforms, the worst last. The
# settling count of each case must equal the gate netlist's in COUNTS.
proc range::report {waves finals vdd counts {from 0}} {
    variable levels
    set lines {}
    foreach measure {error_pct settle_us ready_us} {
        set $measure [dict create]
    }
    foreach direction {up down} {
        foreach level $levels index {0 1 2} {
            set name ${direction}_$level
            if {![dict exists $finals $name]} {
                error "no final value for $name"
            }
            set figures [range::change $waves out$index $direction [dict get $finals $name] $vdd]
            range::check_count $name $figures $counts
            foreach measure {error_pct settle_us ready_us window_us} {
                lappend lines [format "%s_%s = %.6g" $measure $name [dict get $figures $measure]]
            }
            foreach measure {error_pct settle_us ready_us} {
                dict set $measure $name [dict get $figures $measure]
            }
            dict set margin $name [expr {[dict get $figures window_us] - [dict get $figures settle_us]}]
        }
    }
    lassign [range::worst $error_pct] case value
    lappend lines "worst settle error in $case"
    lappend lines [format "settle_error_pct = %.6g" $value]
    lappend lines [format "ready_delay_us = %.6g" [lindex [range::worst $ready_us] 1]]
    lassign [range::worst $settle_us] case value
    lappend lines "slowest settling in $case"
    lappend lines [format "settle_us = %.6g" $value]
    set negated [dict map {name value} $margin {expr {-$value}}]
    lappend lines [format "settle_margin_us = %.6g" [expr {-[lindex [range::worst $negated] 1]}]]
    lassign [range::enable_edge $waves $vdd $from] edge glitch
    lappend lines [format "enable_edge_ns = %.4g" $edge]
    lappend lines [format "enable_glitch_v = %.4g" $glitch]
    return $lines
}

# ============================================================================
# Run
# ============================================================================

# A failed operating point goes on as a transient one and leaves the
# latches metastable, so it voids the run. A failed gmin stepping that
# another stepping then completes is a good operating point.
proc range::check_log {path} {
    set text [deck::read_text $path]
    foreach pattern {{transient op} {source stepping failed} {timestep too small}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "ngspice in [file tail $path]: [string trim $line]"
        }
    }
}

proc range::main {root} {
    variable signals
    variable period
    set vdd [deck::environment SIGNOFF_VDD]
    set directory [deck::environment SIGNOFF_DIR]
    set netlist [file join $root build logic range_ctrl.v]
    set includes {}
    foreach path [list \
            [file join $root benches fixture.spice] \
            [file join $root build logic range_ctrl_cells.spice] \
            [file join $root build logic range_ctrl.spice]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        if {[string match range_ctrl* [file tail $path]] && [file mtime $path] < [file mtime $netlist]} {
            error "$path is older than $netlist (make logic)"
        }
        lappend includes ".include \"$path\""
    }

    # Settling count of the gate netlist under the deck's own stimulus
    set body [deck::body [file join $root benches range.sp] {}]
    set stimulus [range::stimulus $body]
    set period [dict get $stimulus period]
    set counts [range::count_gates $root $directory $stimulus]
    puts "gate netlist in Icarus: [dict get $counts up] edges from the opening to READY up, [dict get $counts down] down"

    # Settled output of each case
    set figures [deck::run range_final "range change final values" [lindex $includes 0] \
        [deck::body [file join $root benches range_final.sp] {}] final_low_2]
    range::check_log [file join $directory range_final.log]
    set finals [range::finals $figures]

    # Both changes at all three levels in one transient
    file delete [file join $directory range_wave.dat]
    deck::run range "range change" [join $includes \n] $body points
    range::check_log [file join $directory range.log]
    set waves [range::waves [file join $directory range_wave.dat] $signals \
        [file join $directory range.sp]]

    puts [join [range::report $waves $finals $vdd $counts [dict get $stimulus reset_release]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command range {range::main $root}
}
