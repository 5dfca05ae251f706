# ----------------------------------------------------------------------------
# datasheet.tcl : results tables and offset plot of the datasheet
# ----------------------------------------------------------------------------
# Run as: tclsh datasheet/datasheet.tcl EXTRACTED SCHEMATIC CORE TRACK, each
# the out folder of a signoff run or sim. The track bench has no row, so a
# sign-off run leaves it out and it is run on its own. Writes the doc/results*.rst include files
# and doc/plots/offset_trim.png, all generated.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]

namespace eval datasheet {}

# Rows of a signoff spec/table.md, as dicts keyed by the header's words
proc datasheet::read_table {path} {
    if {![file exists $path]} {
        error "no results table: $path"
    }
    set lines [split [string trim [deck::read_text $path]] \n]

    set header [datasheet::cells [lindex $lines 0]]
    if {[lrange $header 0 2] ne {Row Limit Worst} || [lsearch $header Status] < 0} {
        error "not a results table: $path"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [datasheet::cells $line]
        if {[llength $cells] != [llength $header]} {
            error "garbled row in $path: $line"
        }
        set row {}
        foreach key $header value $cells {
            dict set row [string tolower $key] $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "results table has no rows: $path"
    }
    return $rows
}

proc datasheet::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        error "not a table line: $line"
    }
    set cells {}
    foreach cell [split [string range $line 1 end-1] |] {
        lappend cells [string trim $cell]
    }
    return $cells
}

# Every "NAME = VALUE" of FIGURE in the logs of one bench, as a dict from
# the run's folder name (corner or sample) to the value
proc datasheet::bench_figure {directory bench log figure} {
    set runs [glob -nocomplain -type d -directory [file join $directory spec $bench] *]
    if {[llength $runs] == 0} {
        error "no runs of the $bench bench in $directory"
    }
    set values {}
    foreach run [lsort -dictionary $runs] {
        set path [file join $run $log]
        if {![file exists $path]} {
            error "no $log in $run"
        }
        set text [deck::read_text $path]
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "no figure $figure in $path"
        }
        dict set values [file tail $run] $value
    }
    return $values
}

# The runs of a bench's figures that are mismatch samples
proc datasheet::samples {values} {
    set found [dict create]
    dict for {run value} $values {
        if {[regexp {_sample_\d+$} $run]} {
            dict set found $run $value
        }
    }
    return $found
}

# Largest or smallest value of a dict, with its key
proc datasheet::worst {values sense} {
    set best_key ""
    dict for {key value} $values {
        if {$best_key eq "" || ($sense eq "max" && $value > $best) || ($sense eq "min" && $value < $best)} {
            set best_key $key
            set best $value
        }
    }
    if {$best_key eq ""} {
        error "no values to take the worst of"
    }
    return [list $best $best_key]
}

# Sample standard deviation
proc datasheet::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least two values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Worst figure of a table row, or its span where the limit has two sides
proc datasheet::row_figure {row} {
    if {[string match "*at least*at most*" [dict get $row limit]] && [dict get $row least] ne ""
            && [dict get $row least] ne [dict get $row greatest]} {
        return "[dict get $row least] to [dict get $row greatest]"
    }
    return [datasheet::figure [dict get $row worst] [dict get $row where]]
}

proc datasheet::figure {value where} {
    if {$value eq ""} {
        return "not run"
    }
    if {$where eq ""} {
        return $value
    }
    return "$value ([string map {_sample_ { sample }} $where])"
}

# One list-table of the rows, the schematic and model columns joined by row
proc datasheet::results_table {extracted schematic model} {
    set schematic_rows {}
    foreach row $schematic {
        dict set schematic_rows [dict get $row row] $row
    }
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 34 16 8 18 18 14 10" ""
    lappend lines "   * - Row" "     - Limit" "     - Unit" "     - Schematic" "     - Extracted" "     - Model" "     - Status"
    foreach row $extracted {
        set about [dict get $row row]
        set schematic_figure "not run"
        if {[dict exists $schematic_rows $about]} {
            set other [dict get $schematic_rows $about]
            set schematic_figure [datasheet::row_figure $other]
        }
        set model_figure ""
        if {[dict exists $model $about]} {
            set model_figure [dict get $model $about]
        }
        lappend lines "   * - $about" \
            "     - [dict get $row limit]" \
            "     - [dict get $row unit]" \
            "     - $schematic_figure" \
            "     - [datasheet::row_figure $row]" \
            "     - $model_figure" \
            "     - [dict get $row status]"
    }
    return [join $lines \n]
}

# Two-column table of name and figure
proc datasheet::figure_table {title rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: 60 40" ""]
    lappend lines "   * - $title" "     - Worst figure"
    foreach {name figure} $rows {
        lappend lines "   * - $name" "     - $figure"
    }
    return [join $lines \n]
}

proc datasheet::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ============================================================================
# Datasheet files
# ============================================================================

proc datasheet::main {extracted schematic core track} {
    set rows [datasheet::read_table [file join $extracted spec table.md]]
    set schematic_rows [datasheet::read_table [file join $schematic spec table.md]]
    set core_rows [datasheet::read_table [file join $core spec table.md]]

    # Model bandwidths, lowest over the corners
    set model {}
    foreach {about figure} {
        "low-range -3 dB bandwidth"  bw_low_model_mhz
        "high-range -3 dB bandwidth" bw_high_model_mhz
    } {
        set values [datasheet::bench_figure $extracted model command.log $figure]
        lassign [datasheet::worst $values min] value where
        dict set model $about [datasheet::figure [format %.4g $value] $where]
    }
    datasheet::generated results.rst \
        [datasheet::results_table $rows $schematic_rows $model]
    datasheet::generated results_core.rst \
        [datasheet::results_table $core_rows {} {}]

    # Per corner tables of the dc, model, range and track benches
    datasheet::generated results_dc.rst [datasheet::corner_table $extracted dc post.log {
        z_high_kohm      "High range Z (kOhm)"            %.2f
        z_low_kohm       "Low range Z (kOhm)"             %.3f
        ratio            "Ratio"                          %.4f
        fs_input_high_ua "High range full scale (uA)"     %.3f
        fs_input_low_ua  "Low range full scale (uA)"      %.2f
    }]
    datasheet::generated results_model.rst [datasheet::corner_table $extracted model command.log {
        bw_high_transistor_mhz "High range, transistors (MHz)" %.3f
        bw_high_model_mhz      "High range, model (MHz)"       %.3f
        bw_high_err_pct        "Error (%)"                     %.2f
        bw_low_transistor_mhz  "Low range, transistors (MHz)"  %.3f
        bw_low_model_mhz       "Low range, model (MHz)"        %.3f
        bw_low_err_pct         "Error (%)"                     %.2f
    }]
    datasheet::generated results_range.rst [datasheet::corner_table $extracted range command.log {
        settle_error_pct "OUT error when READY rises (% of FS)"     %.4f
        ready_delay_us   "RANGE to READY (us)"                      %.3f
        settle_us        "Opening to OUT within 1% of FS (us)"      %.3f
    }]
    datasheet::generated results_track.rst [datasheet::corner_table $track track post.log {
        track_high_ns "High range (ns)" %.0f
        track_low_ns  "Low range (ns)"  %.0f
    }]

    # Offset before and after trim over the mismatch samples; the trim
    # bench also runs at each corner for the step row
    set raw [datasheet::samples [datasheet::bench_figure $extracted trim command.log offset_raw_mv]]
    set trimmed [datasheet::samples [datasheet::bench_figure $extracted trim command.log offset_trimmed_mv]]
    set temp [datasheet::samples [datasheet::bench_figure $extracted trim command.log offset_temp_mv]]
    set magnitudes {}
    dict for {run value} $raw {
        dict set magnitudes $run [expr {abs($value)}]
    }
    set offsets {}
    lappend offsets "Code 16, sigma of [dict size $raw] samples" \
        [format %.3f [datasheet::sigma [dict values $raw]]]
    lassign [datasheet::worst $magnitudes max] value where
    lappend offsets "Code 16, worst sample" [datasheet::figure [format %.3f $value] $where]
    foreach {name values} [list \
        "Best code, 27 C, worst sample"        $trimmed \
        "Best code, -40 to 85 C, worst sample" $temp] {
        lassign [datasheet::worst $values max] value where
        lappend offsets $name [datasheet::figure [format %.3f $value] $where]
    }
    datasheet::generated results_offset.rst [datasheet::figure_table "Offset (mV)" $offsets]

    datasheet::offset_plot $raw $trimmed $temp
    puts "wrote doc/results*.rst doc/plots/offset_trim.png"
}

# One table with a column per figure and a row per corner run of BENCH,
# its mismatch samples left out
proc datasheet::corner_table {directory bench log columns} {
    set header [list "Corner"]
    set values {}
    foreach {figure title format} $columns {
        lappend header $title
        dict set values $figure [datasheet::bench_figure $directory $bench $log $figure]
    }
    set width [expr {100 / [llength $header]}]
    set lines [list ".. list-table::" "   :header-rows: 1" \
        "   :widths: [lrepeat [llength $header] $width]" ""]
    set first "   * -"
    foreach title $header {
        lappend lines "$first $title"
        set first "     -"
    }
    set first_values [dict get $values [lindex $columns 0]]
    set samples [datasheet::samples $first_values]
    set runs {}
    foreach run [dict keys $first_values] {
        if {![dict exists $samples $run]} {
            lappend runs $run
        }
    }
    foreach run [datasheet::corner_order $runs] {
        lappend lines "   * - $run"
        foreach {figure title format} $columns {
            if {![dict exists $values $figure $run]} {
                error "no $figure of the $bench bench at $run"
            }
            lappend lines "     - [format $format [dict get $values $figure $run]]"
        }
    }
    return [join $lines \n]
}

# Runs in the order of the locked corners, any others after them
proc datasheet::corner_order {runs} {
    set order {}
    foreach corner {tt ss_cold_rclow ss_hot_rchigh ss_hot_rclow ff_hot_rchigh} {
        if {$corner in $runs} {
            lappend order $corner
        }
    }
    foreach run [lsort $runs] {
        if {$run ni $order} {
            lappend order $run
        }
    }
    return $order
}

# A generated include file of the datasheet
proc datasheet::generated {name text} {
    datasheet::write [file join doc $name] [join [list \
        ".. Generated by datasheet/datasheet.tcl from the logs and spec tables of" \
        "   the sign-off runs (make datasheet). Do not edit." \
        "" \
        $text] \n]
}

# Offset of each mismatch sample at code 16 and at its best code
proc datasheet::offset_plot {raw trimmed temp} {
    if {[dict size $raw] != 30} {
        error "expected 30 trim samples, found [dict size $raw]"
    }
    file mkdir build/datasheet
    set data [file join build datasheet offsets.dat]
    set channel [open $data w]
    foreach run [lsort -dictionary [dict keys $raw]] {
        if {![regexp {_sample_(\d+)$} $run -> sample]} {
            error "trim run $run is not a mismatch sample"
        }
        puts $channel "$sample [dict get $raw $run] [dict get $trimmed $run] [dict get $temp $run]"
    }
    close $channel
    exec gnuplot << "
set terminal pngcairo size 640,400 font ',10'
set output 'doc/plots/offset_trim.png'
set title 'Input-referred offset of 30 mismatch samples, extracted channel, tt'
set xlabel 'sample'
set ylabel 'offset (mV)'
set grid
set key outside bottom center horizontal
set xrange \[0:31\]
plot '$data' using 1:2 with points pt 7 ps 1 title 'code 16, 27 C', \\
     '' using 1:3 with points pt 5 ps 1 title 'best code, 27 C, magnitude', \\
     '' using 1:4 with points pt 9 ps 1 title 'best code, worst of -40 and 85 C, magnitude'
"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh datasheet/datasheet.tcl EXTRACTED SCHEMATIC CORE TRACK"
        exit 2
    }
    if {[catch {datasheet::main {*}$argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
