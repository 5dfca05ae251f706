# ----------------------------------------------------------------------------
# range.tcl : range change driven by the synthesised range_ctrl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]

namespace eval range {
    variable full_scale    1.0
    variable band          0.01
    variable period        100e-9
    variable settle_cycles 30
    variable levels        {0 10 100}
    variable signals       {clk range ready fhi flo shi slo out0 out1 out2}
}

# ============================================================================
# Waveform file
# ============================================================================

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames, as a dict from each name (v(...) dropped) to its values
proc range::read_waves {path} {
    set lines [split [string trim [deck::read_text $path]] \n]
    set names {}
    foreach word [regexp -all -inline {\S+} [lindex $lines 0]] {
        regsub {^v\((.*)\)$} $word {\1} word
        lappend names [string tolower $word]
    }
    if {[lindex $names 0] ne "time"} {
        error "$path has no header line starting with time"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$path line $row has [llength $words] values, not [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "$path line $row: not a number: $word"
            }
            dict lappend columns $name $word
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $columns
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
# of an enable from its rail outside its own edges in V
proc range::enable_edge {waves vdd} {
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
            if {!$inside} {
                set glitch [expr {max($glitch, min(abs($value), abs($vdd - $value)))}]
            }
        }
    }
    return [list $slowest $glitch]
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

# Lines of figures for every case of the waveforms, the worst last
proc range::report {waves finals vdd} {
    variable levels
    variable settle_cycles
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
            if {[dict get $figures cycles] != $settle_cycles} {
                error "READY rose [dict get $figures cycles] clock cycles after the opening in $name, not $settle_cycles"
            }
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
    lassign [range::enable_edge $waves $vdd] edge glitch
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
    set vdd [deck::environment SIGNOFF_VDD]
    set directory [deck::environment SIGNOFF_DIR]
    set pdk [deck::environment PDK_ROOT]
    set includes {}
    foreach path [list \
            [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
            [file join $root build logic range_ctrl.spice] \
            [file join $root benches fixture.spice]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend includes ".include \"$path\""
    }
    set extra [join $includes \n]

    # Settled output of each case
    set figures [deck::run range_final "range change final values" $extra \
        [deck::body [file join $root benches range_final.sp] {}] final_low_2]
    range::check_log [file join $directory range_final.log]
    set finals [range::finals $figures]

    # Both changes at all three levels in one transient
    file delete [file join $directory range_wave.dat]
    deck::run range "range change" $extra \
        [deck::body [file join $root benches range.sp] {}] points
    range::check_log [file join $directory range.log]
    set waves [range::read_waves [file join $directory range_wave.dat]]

    puts [join [range::report $waves $finals $vdd] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command range {range::main $root}
}
