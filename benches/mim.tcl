# ----------------------------------------------------------------------------
# mim.tcl : step and loop without the wiring between MIM plates
# ----------------------------------------------------------------------------
# Magic counts metal4 over metal3 inside a MIM as wire capacitance between
# its plates, although the top plate screens them, so every extracted Cf and
# Cc is about 4.4% too large. This bench drops every wire capacitor between
# the two plates of each MIM in the extracted channel and runs the step and
# loop benches again on what is left.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]

namespace eval mim {}

proc mim::main {root} {
    set directory [deck::environment SIGNOFF_DIR]
    set text [netlist::read_file [deck::environment SIGNOFF_NETLIST]]
    lassign [netlist::drop_plate_wiring $text $loop::cell] text dropped
    set total 0.0
    dict for {pair farads} $dropped {
        puts [format "dropped between %s: %.2f fF" [join $pair " and "] [expr {$farads * 1e15}]]
        set total [expr {$total + $farads}]
    }
    if {$total <= 0} {
        error "no wire capacitance between MIM plates in $loop::cell"
    }

    set cells [file join $directory cells_without_plate_wiring.spice]
    deck::write_text $cells $text
    set fixture [file normalize [file join $root benches fixture.spice]]
    set include ".include \"$fixture\""

    deck::run step "step without plate wiring" $include \
        [deck::body [file join $root benches step.sp] [list ".include benches/fixture.spice" ""]] \
        step_points $cells
    set step [figures::step $directory [file join $directory step.sp]]
    set probed [loop::probed $text]
    deck::run loop "loop without plate wiring" "$probed\n$include" \
        [deck::body [file join $root benches loop.sp] {}] loop_points $cells
    set loop [figures::loop $directory [file join $directory loop.sp]]

    foreach figure {overshoot_high_pct overshoot_low_pct} {
        puts [figures::text [list $figure [dict get $step $figure]]]
    }
    foreach figure {pm_high_deg pm_low_deg} {
        puts [figures::text [list $figure [dict get $loop $figure]]]
    }
    puts [format "plate_wiring_ff = %.3f" [expr {$total * 1e15}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deck::command mim {mim::main $root}
}
