# ----------------------------------------------------------------------------
# trim_search.tcl : offset trim search, deck writer and log reader
# ----------------------------------------------------------------------------

namespace eval trim {
    variable codes        32
    variable default_code 16
    variable room_temp    27
    variable cold_temp    -40
    variable hot_temp     85

    # Offsets are compared in whole picovolts, here and in the deck, so that
    # ngspice and this file rank the codes identically and see the same ties.
    variable resolution   1e-12

    # Log lines that void a run. A failed operating point falls back to a
    # transient one that reports success, so that note is fatal too.
    variable fatal_patterns {
        {error}
        {fatal}
        {abort}
        {singular matrix}
        {source stepping failed}
        {transient op}
        {timestep too small}
        {not available}
        {no such vector}
        {could not}
        {unknown}
        {undefined}
    }

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ============================================================================
# Search
# ============================================================================

# Ties on offset magnitude go to the code nearer the default (16), then to the
# lower code. This is the order in which the codes are tried.
proc trim::preference_order {} {
    variable codes
    set order {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend order $code
    }
    return [lsort -command trim::compare_preference $order]
}

proc trim::compare_preference {a b} {
    variable default_code
    set distance [expr {abs($a - $default_code) - abs($b - $default_code)}]
    if {$distance != 0} {
        return $distance
    }
    return [expr {$a - $b}]
}

proc trim::picovolts {volts} {
    variable resolution
    return [expr {wide(floor($volts / $resolution + 0.5))}]
}

# offsets: dict of code to offset in volts, every code present
proc trim::best_code {offsets} {
    set best      ""
    set best_size ""
    foreach code [preference_order] {
        if {![dict exists $offsets $code]} {
            error "no offset for code $code"
        }
        set size [expr {abs([picovolts [dict get $offsets $code]])}]
        if {$best eq "" || $size < $best_size} {
            set best      $code
            set best_size $size
        }
    }
    return $best
}

# Signed value of largest magnitude. On equal magnitudes the first one wins.
proc trim::worst {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Mean of the 31 steps between neighbouring codes, which reduces to the end
# points. A DAC wired in reverse gives a negative step.
proc trim::mean_step {offsets} {
    variable codes
    set last [expr {$codes - 1}]
    foreach code [list 0 $last] {
        if {![dict exists $offsets $code]} {
            error "no offset for code $code"
        }
    }
    return [expr {([dict get $offsets $last] - [dict get $offsets 0]) / double($last)}]
}

# Margin by which the end codes bracket zero offset, in the direction of the
# DAC's step: negative when the trim range cannot reach the raw offset
proc trim::range_margin {offsets} {
    variable codes
    set step [mean_step $offsets]
    set first [dict get $offsets 0]
    set last [dict get $offsets [expr {$codes - 1}]]
    if {$step < 0} {
        lassign [list [expr {-$first}] [expr {-$last}]] first last
    }
    return [expr {min(-$first, $last)}]
}

# ============================================================================
# Deck
# ============================================================================

proc trim::deck {title includes} {
    variable codes
    variable default_code
    variable room_temp
    variable cold_temp
    variable hot_temp
    variable resolution

    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }

    lappend lines \
        "" \
        "* channel at zero input, high range" \
        ".param code=$default_code" \
        "vdd vdds 0 {vdd}" \
        "x1 in out vssl vdds 0 tia_bench range=1 code={code}" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=15" \
        "let trim_offsets = vector($codes)" \
        "let trim_best = $default_code" \
        ""

    # Every plot is destroyed before each op, so that a failed op leaves no
    # stale v(out) to print. The reset restores the header's .temp, so the
    # temperature is set after it.
    set codes_list {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend codes_list $code
    }
    lappend lines \
        "* all codes at room temperature" \
        "foreach code $codes_list" \
        "  destroy all" \
        "  alterparam code = \$code" \
        "  reset" \
        "  option temp = $room_temp" \
        "  op" \
        "  let trim_out = v(out)" \
        "  let trim_vref = v(x1.vref)" \
        "  echo trim_point code=\$code temp=$room_temp" \
        "  print trim_out trim_vref" \
        "  let trim_offsets\[\$code\] = floor((trim_out - trim_vref) / $resolution + 0.5)" \
        "end" \
        ""

    lappend lines \
        "* best code in order of preference" \
        "let trim_best_size = abs(trim_offsets\[$default_code\])" \
        "foreach code [lrange [preference_order] 1 end]" \
        "  if abs(trim_offsets\[\$code\]) < trim_best_size" \
        "    let trim_best = \$code" \
        "    let trim_best_size = abs(trim_offsets\[\$code\])" \
        "  end" \
        "end" \
        "echo trim_best code=\$&trim_best" \
        ""

    lappend lines \
        "* best code at the temperature extremes" \
        "foreach celsius $cold_temp $hot_temp" \
        "  destroy all" \
        "  alterparam code = \$&trim_best" \
        "  reset" \
        "  option temp = \$celsius" \
        "  op" \
        "  let trim_out = v(out)" \
        "  let trim_vref = v(x1.vref)" \
        "  echo trim_point code=\$&trim_best temp=\$celsius" \
        "  print trim_out trim_vref" \
        "end" \
        ".endc" \
        "" \
        ".end"

    return "[join $lines \n]\n"
}

# ============================================================================
# Log reader
# ============================================================================

proc trim::check_log {text} {
    variable fatal_patterns
    if {[string trim $text] eq ""} {
        error "empty simulation log"
    }
    foreach line [split $text \n] {
        foreach pattern $fatal_patterns {
            if {[string match -nocase "*$pattern*" $line]} {
                error "simulation failed: [string trim $line]"
            }
        }
    }
}

proc trim::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$what is not a number: \"$text\""
    }
    return [expr {double($text)}]
}

# Each point is an echo line followed by the two lines of its print. The
# analysis temperature that ngspice reports before the op must match the
# point, which shows that the option reached the devices.
proc trim::parse_points {text} {
    set points      {}
    set lines       [split [string map [list \r ""] $text] \n]
    set count       [llength $lines]
    set analysis    ""

    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]

        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> temp]} {
            set analysis [number $temp "analysis temperature"]
            continue
        }
        if {[regexp {^trim_(out|vref)\M} $line]} {
            error "value outside a point: \"$line\""
        }
        if {![regexp {^trim_point\M} $line]} {
            continue
        }

        if {![regexp {^trim_point code=(\S+) temp=(\S+)$} $line -> code temp]} {
            error "garbled point: \"$line\""
        }
        if {![string is digit -strict $code]} {
            error "code is not an integer: \"$line\""
        }
        set code [scan $code %d]
        set temp [number $temp "temperature"]
        if {$analysis eq "" || $analysis != $temp} {
            error "point at $temp C follows an analysis at \"$analysis\" C"
        }

        set point [dict create code $code temp $temp]
        foreach name {out vref} {
            incr index
            set value_line [string trim [lindex $lines $index]]
            if {![regexp "^trim_$name = (\\S+)\$" $value_line -> value]} {
                error "point code=$code temp=$temp lacks trim_$name: \"$value_line\""
            }
            dict set point $name [number $value "trim_$name of code $code"]
        }
        lappend points $point
    }
    return $points
}

proc trim::parse_best {text} {
    set found [regexp -all -inline -line {^\s*trim_best code=(\S*)\s*$} $text]
    if {[llength $found] != 2} {
        error "expected one trim_best line, found [expr {[llength $found] / 2}]"
    }
    set code [lindex $found 1]
    if {![string is digit -strict $code]} {
        error "best code is not an integer: \"$code\""
    }
    return [scan $code %d]
}

# ============================================================================
# Figures
# ============================================================================

# Returns a dict of figures in mV, and best_code. Every one of the 34 points
# must be present exactly once.
proc trim::figures {text} {
    variable codes
    variable default_code
    variable room_temp
    variable cold_temp
    variable hot_temp

    check_log $text
    set points [parse_points $text]

    set room    [dict create]
    set extreme [dict create]
    foreach point $points {
        set code   [dict get $point code]
        set temp   [dict get $point temp]
        set offset [expr {[dict get $point out] - [dict get $point vref]}]
        if {$code >= $codes} {
            error "code $code out of range"
        }
        if {$temp == $room_temp} {
            if {[dict exists $room $code]} {
                error "code $code solved twice at $room_temp C"
            }
            dict set room $code $offset
        } elseif {$temp == $cold_temp || $temp == $hot_temp} {
            set key [expr {int($temp)}]
            if {[dict exists $extreme $key]} {
                error "two points at $key C"
            }
            dict set extreme $key [list $code $offset]
        } else {
            error "point at unexpected temperature $temp C"
        }
    }

    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $room $code]} {
            error "code $code missing at $room_temp C"
        }
    }
    set best [best_code $room]
    set simulated [parse_best $text]
    if {$simulated != $best} {
        error "deck chose code $simulated, search chose code $best"
    }

    set trimmed [dict create $room_temp [dict get $room $best]]
    foreach temp [list $cold_temp $hot_temp] {
        if {![dict exists $extreme $temp]} {
            error "no point at $temp C"
        }
        lassign [dict get $extreme $temp] code offset
        if {$code != $best} {
            error "point at $temp C is at code $code, not the best code $best"
        }
        dict set trimmed $temp $offset
    }

    set figures [dict create]
    dict set figures offset_raw_mv     [expr {1e3 * [dict get $room $default_code]}]
    dict set figures offset_trimmed_mv [expr {1e3 * abs([dict get $room $best])}]
    dict set figures offset_temp_mv    [expr {1e3 * abs([worst [dict values $trimmed]])}]
    dict set figures best_code         $best
    dict set figures offset_step_mv    [expr {1e3 * [mean_step $room]}]
    dict set figures range_margin_mv   [expr {1e3 * [range_margin $room]}]
    dict set figures offset_cold_mv    [expr {1e3 * [dict get $trimmed $cold_temp]}]
    dict set figures offset_hot_mv     [expr {1e3 * [dict get $trimmed $hot_temp]}]
    return $figures
}

proc trim::format_figures {figures} {
    set lines {}
    dict for {name value} $figures {
        if {$name eq "best_code"} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return [join $lines \n]
}
