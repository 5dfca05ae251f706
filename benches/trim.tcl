# ----------------------------------------------------------------------------
# trim.tcl : offset trim testbench, one corner or sample
# ----------------------------------------------------------------------------
#
#   tclsh benches/trim.tcl ?FIXTURE ...?
#
# Started by signoff in the project root. Optional arguments replace the
# channel and fixture files included after the signoff header and netlist.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure deck.tcl]
source [file join $root measure trim_search.tcl]

proc main {root arguments} {
    set directory [deck::environment SIGNOFF_DIR]
    set includes [list \
        [file normalize [deck::environment SIGNOFF_HEADER]] \
        [file normalize [deck::environment SIGNOFF_NETLIST]]]

    if {[llength $arguments] > 0} {
        set channel_files $arguments
    } else {
        set channel_files {
            benches/fixture.spice
        }
    }
    foreach path $channel_files {
        set path [file normalize [file join $root $path]]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend includes $path
    }

    # Deck
    set title "offset trim search, corner [deck::environment SIGNOFF_CORNER]"
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        append title ", sample $::env(SIGNOFF_SEED)"
    }
    set deck  [file join $directory trim.sp]
    set log   [file join $directory trim.log]
    set notes [file join $directory trim.stderr]
    deck::write_text $deck [trim::deck $title $includes]

    # One ngspice process for every point, so the mismatch draw is shared.
    # Its notes go to a file of their own, because a note written to the
    # same file can land in the middle of a printed figure. Both are read
    # for fatal lines.
    cd $directory
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        error "ngspice failed ($message), see $log and $notes"
    }
    set figures [trim::run_figures [deck::read_text $log] [deck::read_text $notes]]
    puts [trim::format_figures $figures]
}

deck::command trim {main $root $argv}
