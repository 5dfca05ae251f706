# ----------------------------------------------------------------------------
# model.tcl : model fit from block runs, model against transistors
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure netlist.tcl]
source [file join $root measure deck.tcl]
source [file join $root measure model_fit.tcl]
source [file join $root measure figures.tcl]

namespace eval model {
    variable osdi build/model/tia_channel.osdi
}

# ============================================================================
# Loads taken from the project's netlists
# ============================================================================

# Default of parameter PARAMETER on the .subckt line of NAME in PATH
proc model::default_of {path name parameter} {
    foreach line [netlist::lines [netlist::read_file $path]] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne ".subckt" || [lindex $words 1] ne [string tolower $name]} {
            continue
        }
        foreach word $words {
            if {[regexp "^[string tolower $parameter]=(\\S+)\$" $word -> value]} {
                return [netlist::value $value]
            }
        }
        error "$name has no parameter $parameter"
    }
    error "no subcircuit $name in $path"
}

# Total capacitance from NET to anything in subcircuit NAME of netlist TEXT
proc model::capacitance_in {text name net} {
    set body [netlist::subcircuit $text $name]
    set total 0.0
    foreach capacitor [dict get $body capacitors] {
        lassign $capacitor a b farads
        if {$a eq $net || $b eq $net} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# ============================================================================
# Block runs and fit
# ============================================================================

# Wiring of the drawn channel on the trim nodes beyond what the OTA and the
# DAC extracted on their own already hold
proc model::wire_loads {text} {
    set loads [dict create]
    foreach {net ota_port dac_port} {trim_a trim_a out_a trim_b trim_b out_b} {
        set extra [expr {[model::capacitance_in $text tia_channel $net] \
            - [model::capacitance_in $text tia_ota $ota_port] \
            - [model::capacitance_in $text trim_dac $dac_port]}]
        dict set loads $net [expr {max(0.0, $extra)}]
    }
    return $loads
}

proc model::table {name names complex} {
    set path [file join [deck::environment SIGNOFF_DIR] $name]
    return [fit::read_table $path $names $complex]
}

proc model::fit {root} {
    set directory [deck::environment SIGNOFF_DIR]
    foreach name {model_ota_ac.dat model_ota_noise.dat model_fb_ac.dat} {
        file delete [file join $directory $name]
    }

    # OTA alone, with its own bias receiver and trim DAC, and the drawn
    # channel's wiring between them on the first-stage nodes
    set cells [netlist::read_file [deck::environment SIGNOFF_NETLIST]]
    set loads [model::wire_loads $cells]
    dict for {net farads} $loads {
        dict set checks wire_${net}_ff [expr {$farads * 1e15}]
    }
    set ota_figures [deck::run model_ota "model fit, OTA block" "" \
        [deck::body [file join $root benches model_ota.sp] [list \
            "{wire_trim_a}" [dict get $loads trim_a] \
            "{wire_trim_b}" [dict get $loads trim_b]]] ota_points]
    set ota_table [model::table model_ota_ac.dat {gain y_gm1 y11 y21 y22 y_cc y_inn} 1]
    set noise_table [model::table model_ota_noise.dat {en} 0]
    set parameters [fit::ota $ota_table $noise_table $ota_figures]
    set checks [dict merge $checks [fit::ota_check $ota_table $parameters]]

    # Feedback network alone
    deck::run model_fb "model fit, feedback network" "" \
        [deck::body [file join $root benches model_fb.sp] {}] fb_points
    set fb_names {}
    foreach range {high low} {
        foreach name {i_in v_rng i_force i_sense v_sense y_in i_return} {
            lappend fb_names ${name}_$range
        }
    }
    set parameters [dict merge $parameters \
        [fit::feedback [model::table model_fb_ac.dat $fb_names 1]]]

    # Channel's own input capacitance is the network's and the OTA's, and
    # OUT carries the drawn channel's wiring
    set cinn [dict get $parameters cinn]
    dict set checks cin_ota_pf [expr {$cinn * 1e12}]
    foreach range {high low} {
        dict set parameters cin_$range [expr {[dict get $parameters cin_$range] + $cinn}]
    }
    dict unset parameters cinn
    dict set parameters cout [model::capacitance_in $cells tia_channel out]

    return [list $parameters $checks]
}

# ============================================================================
# Model and transistors in AC
# ============================================================================

proc model::bandwidths {root parameters} {
    set osdi [file normalize [file join $root $model::osdi]]
    if {![file readable $osdi]} {
        error "cannot read $osdi, run make model"
    }
    set fixture [file join $root benches fixture.spice]
    set cards [join [list \
        [fit::card tia_high 1 $parameters] \
        [fit::card tia_low 0 $parameters]] \n]
    set body [deck::body [file join $root benches model_ac.sp] [list \
        "{cards}" $cards \
        "{osdi}" $osdi \
        "{cdet}" [model::default_of $fixture tia_bench cdet] \
        "{cadc}" [model::default_of $fixture tia_bench cadc]]]
    set model_figures [deck::run model_ac "model ac" "" $body model_bw_low_mhz]

    # The transistor deck is the ac bench itself, with its includes made
    # absolute because the deck runs in the run folder
    set includes {}
    foreach name {benches/fixture.spice} {
        lappend includes ".include $name" ".include \"[file join $root $name]\""
    }
    deck::run channel_ac "channel ac" "" \
        [deck::body [file join $root benches ac.sp] $includes] ac_points
    set directory [deck::environment SIGNOFF_DIR]
    set channel_figures [split [figures::text [figures::ac $directory \
        [file join $directory channel_ac.sp]]] \n]
    return [concat $model_figures $channel_figures]
}

proc model::main {root} {
    lassign [model::fit $root] parameters checks
    set figures [model::bandwidths $root $parameters]

    set lines {}
    foreach range {high low} {
        set model_bw [fit::figure $figures model_bw_${range}_mhz]
        set channel_bw [fit::figure $figures bw_${range}_mhz]
        lappend lines [format "bw_%s_err_pct = %.4f" $range [fit::error_pct $model_bw $channel_bw]]
        lappend lines [format "bw_%s_model_mhz = %.5g" $range $model_bw]
        lappend lines [format "bw_%s_transistor_mhz = %.5g" $range $channel_bw]
    }
    lappend lines {*}[fit::format_parameters $parameters]
    dict for {name value} $checks {
        lappend lines [format "%s = %.5g" $name $value]
    }
    foreach name {model_z_high_kohm model_z_low_kohm model_peaking_high_db model_peaking_low_db model_offset_mv} {
        lappend lines [format "%s = %.5g" $name [fit::figure $figures $name]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command model {model::main $root}
}
