# ----------------------------------------------------------------------------
# deck.tcl : deck writer and runner for the command benches
# ----------------------------------------------------------------------------

namespace eval deck {}

proc deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc deck::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Bench body of a deck file, without its title line, with each KEY of
# SUBSTITUTIONS replaced by its value. Markers are the values of control
# lines such as "set load = {load}"; one left unfilled is an error.
proc deck::body {path substitutions} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string range $text [expr {[string first \n $text] + 1}] end]
    set text [string map $substitutions $text]
    if {[regexp -line {^set \S+ = \{[a-z_0-9]+\}$} $text line]} {
        error "unfilled marker in $path: $line"
    }
    return $text
}

# Writes NAME.sp in the run folder with the signoff header and netlist (or
# the CELLS file given in its place), the extra subcircuits and the bench
# body, runs it, and returns its figures, which must include REQUIRED
proc deck::run {name title extra body required {cells {}}} {
    set directory [deck::environment SIGNOFF_DIR]
    set header [file normalize [deck::environment SIGNOFF_HEADER]]
    if {$cells eq {}} {
        set cells [deck::environment SIGNOFF_NETLIST]
    }
    set cells [file normalize $cells]

    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts $channel "$title, corner [deck::environment SIGNOFF_CORNER]"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$cells\""
    if {$extra ne ""} {
        puts $channel $extra
    }
    puts -nonewline $channel $body
    close $channel

    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        error "ngspice reported: $line"
    }

    set figures [deck::figures $output]
    if {[lsearch -glob $figures "$required = *"] < 0} {
        error "the $name deck printed no $required"
    }
    return $figures
}

# Echoed figures and measures of an ngspice log as "name = value", the
# measures with their "at=" tail dropped
proc deck::figures {output} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^([a-z_0-9]+)\s+=\s+(\S+)(?:\s+\S+=.*)?$} $output] {
        lappend figures "$name = $value"
    }
    return $figures
}

# Runs a command bench's main procedure, and exits 1 with its message when
# anything fails, so that signoff sees the failure
proc deck::command {name script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
