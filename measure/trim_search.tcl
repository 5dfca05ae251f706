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

    # Log and note lines that void a run. A failed operating point falls back
    # to a transient one that reports success, so that note is fatal too.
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
# Preference
# ============================================================================

# Ties on offset magnitude go to the code nearer the default (16), then to the
# lower code.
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

# offsets: dict of code to offset in volts. Returns the best of the codes
# present.
proc trim::best_code {offsets} {
    if {[dict size $offsets] == 0} {
        error "no offsets to compare"
    }
    set best      ""
    set best_size ""
    foreach code [preference_order] {
        if {![dict exists $offsets $code]} {
            continue
        }
        set size [expr {abs([picovolts [dict get $offsets $code]])}]
        if {$best eq "" || $size < $best_size} {
            set best      $code
            set best_size $size
        }
    }
    if {$best eq ""} {
        error "no offset for a code from 0 to 31"
    }
    return $best
}

# ============================================================================
# Search
# ============================================================================
#
# The deck solves codes 0, 31 and 16, then one trial for each bit from the
# MSB down: the code found so far plus the bit, kept when its offset in
# whole picovolts is zero or has the sign opposite to the DAC's direction.
# The code found, F, is then the highest code whose offset has not crossed
# zero, or 0 when code 0 already has. Both neighbours of F are solved too.
#
# This gives the best of all 32 codes. The DAC is monotonic in every corner
# and sample (row trim_monotonic_mismatch) with steps of at least 0.5 LSB,
# far above a picovolt, so the offsets in picovolts are strictly monotonic
# as well. Every code below F then has a larger magnitude than F, and every
# code above F + 1 a larger magnitude than F + 1 (every code above 0 when
# F = 0 because all have crossed). Only F and F + 1 can hold the smallest
# magnitude and no other code can even tie with it, so the preference rule
# over the solved codes, which hold both, picks the same code as over all
# 32, ties included. F = 31 has no F + 1. The reader checks that the solved
# offsets are in order, as the argument needs.

# +1 when the offset rises with the code, -1 when it falls
proc trim::direction {offsets} {
    variable codes
    lassign [lmap offset [end_offsets $offsets] {picovolts $offset}] first final
    if {$first == $final} {
        error "codes 0 and [expr {$codes - 1}] give the same offset, so the DAC has no direction"
    }
    return [expr {$final > $first ? 1 : -1}]
}

# Successive approximation from the MSB. Returns the trials, each as
# {bit code kept}, and the code found.
proc trim::search {offsets} {
    variable codes
    set direction [direction $offsets]
    set found  0
    set trials {}
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        set code [expr {$found + $bit}]
        if {![dict exists $offsets $code]} {
            error "no offset for code $code"
        }
        set kept [expr {$direction * [picovolts [dict get $offsets $code]] <= 0}]
        if {$kept} {
            set found $code
        }
        lappend trials [list $bit $code $kept]
    }
    return [list $trials $found]
}

# Codes the deck must simulate at room temperature, in rising order
proc trim::searched_codes {trials found} {
    variable codes
    variable default_code
    set needed [list 0 [expr {$codes - 1}] $default_code]
    foreach trial $trials {
        lappend needed [lindex $trial 1]
    }
    foreach code [list [expr {$found - 1}] [expr {$found + 1}]] {
        if {$code >= 0 && $code < $codes} {
            lappend needed $code
        }
    }
    return [lsort -integer -unique $needed]
}

proc trim::check_monotonic {offsets} {
    set direction [direction $offsets]
    set previous ""
    foreach code [lsort -integer [dict keys $offsets]] {
        set value [expr {$direction * [picovolts [dict get $offsets $code]]}]
        if {$previous ne "" && $value <= [lindex $previous 1]} {
            error "offset of code $code does not follow code [lindex $previous 0] in the DAC's direction"
        }
        set previous [list $code $value]
    }
}

# ============================================================================
# Figures of the code range
# ============================================================================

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
    lassign [end_offsets $offsets] first last
    return [expr {($last - $first) / double($codes - 1)}]
}

# Offsets of codes 0 and 31
proc trim::end_offsets {offsets} {
    variable codes
    set ends {}
    foreach code [list 0 [expr {$codes - 1}]] {
        if {![dict exists $offsets $code]} {
            error "no offset for code $code"
        }
        lappend ends [dict get $offsets $code]
    }
    return $ends
}

# Margin by which the end codes bracket zero offset, in the direction of the
# DAC's step: negative when the trim range cannot reach the raw offset
proc trim::range_margin {offsets} {
    set step [mean_step $offsets]
    lassign [end_offsets $offsets] first last
    if {$step < 0} {
        lassign [list [expr {-$first}] [expr {-$last}]] first last
    }
    return [expr {min(-$first, $last)}]
}

# ============================================================================
# Deck
# ============================================================================

# One operating point at the code held in the vector trim_code. Every plot
# is destroyed first, so that a failed op leaves no stale v(out) to print,
# while the vectors made before the first op live on. At room temperature a
# code already solved is skipped, and the offset is kept in picovolts for
# the search.
proc trim::point_lines {temp indent} {
    variable resolution
    variable room_temp

    set body {"destroy all"}
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend body \
            "let trim_bit = floor(trim_code / $weight) - 2 * floor(trim_code / [expr {2 * $weight}])" \
            "alter e.x1.xsrc.etrim$bit gain = \$&trim_bit"
    }
    lappend body \
        "option temp = $temp" \
        "op" \
        "let trim_out = v(out)" \
        "let trim_vref = v(x1.vref)" \
        "echo trim_point code=\$&trim_code temp=$temp" \
        "print trim_out trim_vref"

    if {$temp eq $room_temp} {
        lappend body \
            "let trim_offsets\[\$&trim_code\] = floor((trim_out - trim_vref) / $resolution + 0.5)" \
            "let trim_solved\[\$&trim_code\] = 1"
        set lines [list "if trim_solved\[\$&trim_code\] eq 0"]
        foreach line $body {
            lappend lines "  $line"
        }
        lappend lines "end"
    } else {
        set lines $body
    }

    set indented {}
    foreach line $lines {
        lappend indented "$indent$line"
    }
    return $indented
}

proc trim::deck {title includes} {
    variable codes
    variable default_code
    variable room_temp
    variable cold_temp
    variable hot_temp

    set last [expr {$codes - 1}]
    set lines [list "* $title"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }

    # The trim drivers are altered between points, so the circuit is parsed
    # once. Each op still starts from nothing: a dc sweep, whose points start
    # from the last solution, falls back to gmin stepping at every point of
    # this channel. noopiter skips the plain Newton attempt, which fails
    # after 100 iterations at most points. KLU suits op (not .noise).
    lappend lines \
        "" \
        "* channel at zero input, high range" \
        ".option klu noopiter" \
        "vdd vdds 0 {vdd}" \
        "x1 in out vssl vdds 0 tia_bench range=1 code=$default_code" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set numdgt=15" \
        "let trim_offsets = vector($codes)" \
        "let trim_solved = vector($codes) * 0" \
        "let trim_code = $default_code" \
        "let trim_bit = 0" \
        "let trim_direction = 1" \
        "let trim_found = 0" \
        "let trim_kept = 0" \
        "let trim_best = $default_code" \
        "let trim_best_size = 0" \
        ""

    lappend lines \
        "* end codes and the default code" \
        "foreach code 0 $last $default_code" \
        "  let trim_code = \$code"
    lappend lines {*}[point_lines $room_temp "  "]
    lappend lines \
        "end" \
        "let trim_direction = 2 * (trim_offsets\[$last\] gt trim_offsets\[0\]) - 1" \
        ""

    set bits {}
    for {set bit [expr {$codes / 2}]} {$bit >= 1} {set bit [expr {$bit / 2}]} {
        lappend bits $bit
    }
    lappend lines \
        "* successive approximation from the MSB" \
        "foreach bit $bits" \
        "  let trim_code = trim_found + \$bit"
    lappend lines {*}[point_lines $room_temp "  "]
    lappend lines \
        "  let trim_kept = trim_direction * trim_offsets\[\$&trim_code\] le 0" \
        "  if trim_kept eq 1" \
        "    let trim_found = trim_code" \
        "  end" \
        "  echo trim_trial bit=\$bit code=\$&trim_code kept=\$&trim_kept" \
        "end" \
        "echo trim_found code=\$&trim_found" \
        ""

    lappend lines \
        "* neighbours of the code found" \
        "foreach side -1 1" \
        "  let trim_code = trim_found + \$side" \
        "  if trim_code ge 0" \
        "    if trim_code le $last"
    lappend lines {*}[point_lines $room_temp "      "]
    lappend lines \
        "    end" \
        "  end" \
        "end" \
        ""

    lappend lines \
        "* best solved code in order of preference" \
        "let trim_best_size = abs(trim_offsets\[$default_code\])" \
        "foreach code [lrange [preference_order] 1 end]" \
        "  if trim_solved\[\$code\] eq 1" \
        "    if abs(trim_offsets\[\$code\]) lt trim_best_size" \
        "      let trim_best = \$code" \
        "      let trim_best_size = abs(trim_offsets\[\$code\])" \
        "    end" \
        "  end" \
        "end" \
        "echo trim_best code=\$&trim_best" \
        ""

    lappend lines \
        "* best code at the temperature extremes" \
        "let trim_code = trim_best" \
        "foreach celsius $cold_temp $hot_temp"
    lappend lines {*}[point_lines "\$celsius" "  "]
    lappend lines \
        "end" \
        ".endc" \
        "" \
        ".end"

    return "[join $lines \n]\n"
}

# ============================================================================
# Log reader
# ============================================================================

# Fatal lines in a log or in ngspice's notes
proc trim::check_lines {text} {
    variable fatal_patterns
    foreach line [split $text \n] {
        foreach pattern $fatal_patterns {
            if {[string match -nocase "*$pattern*" $line]} {
                error "simulation failed: [string trim $line]"
            }
        }
    }
}

proc trim::check_log {text} {
    if {[string trim $text] eq ""} {
        error "empty simulation log"
    }
    check_lines $text
}

proc trim::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$what is not a number: \"$text\""
    }
    return [expr {double($text)}]
}

proc trim::code {text what} {
    variable codes
    if {![string is digit -strict $text]} {
        error "$what is not an integer: \"$text\""
    }
    set code [scan $text %d]
    if {$code >= $codes} {
        error "code $code out of range"
    }
    return $code
}

# Each point is an echo line followed by the two lines of its print. The
# analysis temperature that ngspice reports before the op must match the
# point, which shows that the option reached the devices. Returns the points
# and the trials in log order, each with its line number.
proc trim::parse_points {text} {
    set points      {}
    set trials      {}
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
        if {[regexp {^trim_trial\M} $line]} {
            if {![regexp {^trim_trial bit=(\S+) code=(\S+) kept=(\S+)$} $line -> bit code kept]} {
                error "garbled trial: \"$line\""
            }
            if {$kept ni {0 1}} {
                error "trial decision is not 0 or 1: \"$line\""
            }
            set trial [list [code $bit "bit"] [code $code "trial code"] $kept]
            lappend trials [dict create trial $trial line $index]
            continue
        }
        if {![regexp {^trim_point\M} $line]} {
            continue
        }

        if {![regexp {^trim_point code=(\S+) temp=(\S+)$} $line -> code temp]} {
            error "garbled point: \"$line\""
        }
        set code [code $code "code"]
        set temp [number $temp "temperature"]
        if {$analysis eq "" || $analysis != $temp} {
            error "point at $temp C follows an analysis at \"$analysis\" C"
        }

        set point [dict create code $code temp $temp line $index]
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
    return [list $points $trials]
}

# The one line "trim_NAME code=N" of a log
proc trim::parse_code {text name} {
    set found [regexp -all -inline -line "^\\s*trim_$name code=(\\S*)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "expected one trim_$name line, found [expr {[llength $found] / 2}]"
    }
    return [code [lindex $found 1] "$name code"]
}

# ============================================================================
# Figures
# ============================================================================

# Checks that the deck followed the search: each decision as the printed
# offsets give it and made after its point, the neighbours present, no other
# code solved, and the deck's best code the best of those solved. Returns the
# best code.
proc trim::check_search {room lines trials text} {
    lassign [search $room] expected found
    if {[llength $trials] != [llength $expected]} {
        error "deck printed [llength $trials] trials, the search makes [llength $expected]"
    }
    foreach record $trials want $expected {
        lassign [dict get $record trial] bit code kept
        lassign $want want_bit want_code want_kept
        if {$bit != $want_bit || $code != $want_code} {
            error "deck tried code $code for bit $bit, the search tries code $want_code for bit $want_bit"
        }
        if {$kept != $want_kept} {
            set verb [expr {$kept ? "kept" : "dropped"}]
            error "deck $verb code $code against its offset of [picovolts [dict get $room $code]] pV"
        }
        if {[dict get $lines $code] > [dict get $record line]} {
            error "deck decided on code $code before solving it"
        }
    }

    set printed [parse_code $text found]
    if {$printed != $found} {
        error "deck found code $printed, the search finds code $found"
    }

    set needed [searched_codes $expected $found]
    foreach code $needed {
        if {![dict exists $room $code]} {
            error "code $code missing at room temperature"
        }
    }
    foreach code [lsort -integer [dict keys $room]] {
        if {$code ni $needed} {
            error "code $code solved outside the search"
        }
    }

    check_monotonic $room
    set best [best_code $room]
    set simulated [parse_code $text best]
    if {$simulated != $best} {
        error "deck chose code $simulated, search chose code $best"
    }
    return $best
}

# Returns a dict of figures in mV, and best_code
proc trim::figures {text} {
    variable codes
    variable default_code
    variable room_temp
    variable cold_temp
    variable hot_temp

    check_log $text
    lassign [parse_points $text] points trials

    set room    [dict create]
    set lines   [dict create]
    set extreme [dict create]
    foreach point $points {
        set code   [dict get $point code]
        set temp   [dict get $point temp]
        set offset [expr {[dict get $point out] - [dict get $point vref]}]
        if {$temp == $room_temp} {
            if {[dict exists $room $code]} {
                error "code $code solved twice at $room_temp C"
            }
            dict set room $code $offset
            dict set lines $code [dict get $point line]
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

    foreach code [list 0 [expr {$codes - 1}] $default_code] {
        if {![dict exists $room $code]} {
            error "code $code missing at $room_temp C"
        }
    }
    set best [check_search $room $lines $trials $text]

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

# Figures of one run from its log and its notes, which ngspice writes apart
proc trim::run_figures {log notes} {
    check_lines $notes
    return [figures $log]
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
