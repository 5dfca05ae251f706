# ----------------------------------------------------------------------------
# model_records.tcl : linearity and noise records from the model
# ----------------------------------------------------------------------------
#
#   tclsh model/records.tcl linearity FIT_LOG
#   tclsh model/records.tcl noise FIT_LOG DATA
#
# FIT_LOG is the log of a model bench run, whose printed parameters give
# the model cards. Started in the project root.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

namespace eval records {
    variable folder build/model/records
    variable full_scale 1.0
    variable steps 1000
    variable noise_points {1e3 10e3 100e3 1e6 10e6}
}


# Deck header with the OSDI file, the temperature of the fit and both cards
proc records::cards {root log} {
    set figures [deck::figures [deck::read_text $log]]
    set parameters [fit::parse_parameters $figures]
    set osdi [file normalize [file join $root $model::osdi]]
    if {![file readable $osdi]} {
        error "cannot read $osdi, run make model"
    }
    set cards [join [list \
        [fit::card tia_high 1 $parameters] \
        [fit::card tia_low 0 $parameters]] \n]
    return [list $parameters $osdi $cards]
}

proc records::run {name text} {
    variable folder
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b [file normalize $deck] > $log 2>@1} message]} {
        error "ngspice failed ($message), see $log"
    }
    set output [deck::read_text $log]
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        error "ngspice reported: $line"
    }
}

# ============================================================================
# Linearity, 0 to full scale in both ranges
# ============================================================================

proc records::linearity {root log} {
    variable folder
    variable full_scale
    variable steps
    lassign [records::cards $root $log] parameters osdi cards
    set data [file normalize [file join $folder linearity.dat]]
    file delete $data

    set step [expr {1.0 / $steps}]
    set high [expr {$full_scale / [dict get $parameters rf_high]}]
    set low [expr {$full_scale / [dict get $parameters rf_low]}]
    records::run linearity [join [list \
        "model linearity, tt parameters" \
        ".temp 27" \
        $cards \
        "vref     vref     0        0.3" \
        "vscale   scale    0        0" \
        "nhigh    in_h     out_h    vref     0        tia_high" \
        "nlow     in_l     out_l    vref     0        tia_low" \
        "gin_h    in_h     0        scale    0        $high" \
        "gin_l    in_l     0        scale    0        $low" \
        ".control" \
        "pre_osdi $osdi" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=15" \
        "dc vscale 0 1 $step" \
        "let high = v(out_h)" \
        "let low = v(out_l)" \
        "wrdata $data high low" \
        ".endc" \
        ".end" ""] \n]

    set table [fit::read_table $data {high low} 0 v-sweep]
    set worst 0.0
    foreach range {high low} {
        set outputs [dict get $table $range]
        set swing [expr {[lindex $outputs end] - [lindex $outputs 0]}]
        if {abs($swing - $full_scale) > 0.05 * $full_scale} {
            error "the $range range swings $swing V, not $full_scale V"
        }
        set deviation [expr {100.0 * [fit::line_deviation [dict get $table v-sweep] $outputs] / $full_scale}]
        set worst [expr {max($worst, $deviation)}]
        puts [format "linearity_%s_pct = %.3g" $range $deviation]
        puts [format "swing_%s_v = %.6f" $range $swing]
    }
    puts [format "linearity_pct = %.3g" $worst]
}

# ============================================================================
# Input-referred current noise of the high range
# ============================================================================

proc records::noise {root log data} {
    variable noise_points
    lassign [records::cards $root $log] parameters osdi cards
    set data [file normalize $data]
    file mkdir [file dirname $data]
    file delete $data

    set fixture [file join $root benches fixture.spice]
    set cdet [model::default_of $fixture tia_bench cdet]
    set cadc [model::default_of $fixture tia_bench cadc]
    records::run noise [join [list \
        "model noise, high range, tt parameters" \
        ".temp 27" \
        $cards \
        "vref     vref     0        0.3" \
        "nhigh    in_h     out_h    vref     0        tia_high" \
        "cdet     in_h     0        $cdet" \
        "cadc     out_h    0        $cadc" \
        "iph      in_h     0        dc 0 ac 1" \
        ".control" \
        "pre_osdi $osdi" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "noise v(out_h) iph dec 20 1e3 10e6" \
        "setplot previous" \
        "let in_pa = inoise_spectrum*1e12" \
        "wrdata $data in_pa" \
        ".endc" \
        ".end" ""] \n]

    set table [fit::read_table $data in_pa 0]
    foreach frequency $noise_points {
        puts [format "in_%s_pa = %.4g" [records::label $frequency] \
            [lindex [fit::at $table in_pa $frequency] 0]]
    }
    set thermal [expr {1e12 * sqrt(4 * 1.380649e-23 * 300.15 / [dict get $parameters rf_high])}]
    puts [format "in_rf_pa = %.4g" $thermal]
    puts "wrote $data"
}

proc records::label {frequency} {
    if {$frequency >= 1e6} {
        return [format "%gmhz" [expr {$frequency / 1e6}]]
    }
    return [format "%gkhz" [expr {$frequency / 1e3}]]
}

proc records::main {root arguments} {
    switch -- [lindex $arguments 0] {
        linearity {
            if {[llength $arguments] != 2} {
                error "usage: model_records.tcl linearity FIT_LOG"
            }
            records::linearity $root [lindex $arguments 1]
        }
        noise {
            if {[llength $arguments] != 3} {
                error "usage: model_records.tcl noise FIT_LOG DATA"
            }
            records::noise $root [lindex $arguments 1] [lindex $arguments 2]
        }
        default {
            error "usage: model_records.tcl linearity|noise FIT_LOG ?DATA?"
        }
    }
}

deck::command model_records {records::main $root $argv}
