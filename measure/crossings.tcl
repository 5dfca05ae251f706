# ----------------------------------------------------------------------------
# crossings.tcl : block and channel benches at the corner crossings
# ----------------------------------------------------------------------------
# Run once outside CI: tclsh measure/crossings.tcl [BENCH ...], every bench
# below when none is named. Prints each bench's figures and every row it
# misses, and exits 1 when a run gives no figures or a row cannot be judged.
# Rows held at typical only are not judged here.

set config   measure/crossings.toml
set corners  {ff_hot_lowvdd_rchigh ff_hot_lowvdd_rclow ff_cold_rclow ss_cold_rchigh}
set benches  {bias ota switch dac psrr dc ac step loop noise startup trim model range}
set jobs     2
if {[llength $argv] > 0} {
    foreach bench $argv {
        if {$bench ni $benches} {
            puts stderr "no crossing run for bench $bench"
            exit 2
        }
    }
    set benches $argv
    set jobs 4
}
set typical  {z_high_tt z_low_tt supply_current}

# ============================================================================
# Runs, a few at a time
# ============================================================================
set queue {}
foreach corner $corners {
    foreach bench $benches {
        lappend queue [list $corner $bench]
    }
}

proc start {corner bench} {
    global config running
    set out build/crossings/${corner}_$bench
    file delete -force $out
    set pipe [open "|signoff sim $config $bench --corner $corner --samples 0 --out $out 2>@1" r]
    fconfigure $pipe -blocking 0
    set running($pipe) [list $corner $bench ""]
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running done
    lassign $running($pipe) corner bench text
    append text [read $pipe]
    if {![eof $pipe]} {
        set running($pipe) [list $corner $bench $text]
        return
    }
    # A missed row makes signoff sim exit non-zero, so the figures line of
    # the output, not the exit status, tells whether the run worked
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    unset running($pipe)
    set done([list $corner $bench]) $text
    set ::wake 1
}

array set running {}
while {[llength $queue] > 0 || [array size running] > 0} {
    while {[llength $queue] > 0 && [array size running] < $jobs} {
        start {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait ::wake
}

# ============================================================================
# Summary
# ============================================================================
set status 0
set misses 0
set unjudged 0
foreach corner $corners {
    foreach bench $benches {
        set text $done([list $corner $bench])
        set figures [lindex [split $text \n] 0]
        puts $figures
        if {![string match "$bench $corner:*" $figures]} {
            puts "  no figures, see build/crossings/${corner}_$bench"
            set status 1
            continue
        }
        foreach line [split $text \n] {
            if {[regexp {^row (\S+), missed} $line -> row] && $row ni $typical} {
                puts "  $line"
                incr misses
            }

            # A row that signoff could not judge is not a pass
            if {[regexp {^row (\S+), not measured} $line -> row] && $row ni $typical} {
                puts "  $line"
                incr unjudged
                set status 1
            }
        }
    }
}
puts "$misses rows missed, $unjudged rows not judged"
exit $status
