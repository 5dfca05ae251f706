# ----------------------------------------------------------------------------
# deck.test : command deck writer and the OTA device finder
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches ota.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ============================================================================
# Deck bodies
# ============================================================================

test body-filled {title dropped and markers filled} -body {
    set path [makeFile "title line\nset load = {load}\nlet x = @{\$load}\[vgs\]\n" body.sp]
    deck::body $path [list "{load}" m.xdut.x3.mnfet]
} -result "set load = m.xdut.x3.mnfet\nlet x = @{\$load}\[vgs\]\n"

test body-unfilled {a marker left unfilled fails} -body {
    set path [makeFile "title line\nset load = {load}\nset tail = {tail}\n" body2.sp]
    deck::body $path [list "{load}" m.xdut.x3.mnfet]
} -returnCodes error -match glob -result {unfilled marker*set tail = {tail}}

test run-no-environment {running without the run folder fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set status [catch {deck::run probe "probe" "" "" figure} message]
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_DIR is not set}}

test figures-forms {echoes and measures read, other lines not} -body {
    deck::figures [join {
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
        "gain_hi_db          =  7.071182e+01 at=  1.000000e+01"
        "tail_margin_mv = 432.066"
        "No. of Data Rows : 1"
        "ugf                 =  4.503910e+07"
    } \n]
} -result {{gain_hi_db = 7.071182e+01} {tail_margin_mv = 432.066} {ugf = 4.503910e+07}}

# ============================================================================
# OTA devices by their nets
# ============================================================================

test paths-extracted {first device of each role, in deck form} -body {
    set body [netlist::subcircuit [read_case ota_extracted.spice] tia_ota]
    dict get [ota::paths $body] "{tail}"
} -result m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt

test paths-sides-swapped {drain and source in either order} -body {
    set text ".subckt tia_ota VDD VSS INP INN OUT IB TRIM_A TRIM_B
X1 TAIL INN TRIM_A TAIL sky130_fd_pr__pfet_01v8 w=10 l=1
X2 TRIM_B INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=10 l=1
X3 VSS TRIM_A TRIM_A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
X4 OUT TRIM_B VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
X5 VDD IB TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
.ends"
    set paths [ota::paths [netlist::subcircuit $text tia_ota]]
    list [dict get $paths "{pair_a}"] [dict get $paths "{load}"] [dict get $paths "{stage2}"]
} -result {m.xdut.x1.msky130_fd_pr__pfet_01v8 m.xdut.x3.msky130_fd_pr__nfet_01v8_lvt m.xdut.x4.msky130_fd_pr__nfet_01v8}

test paths-missing {a netlist without the load fails} -body {
    set text ".subckt tia_ota VDD VSS INP INN OUT IB TRIM_A TRIM_B
X1 TAIL INN TRIM_A TAIL sky130_fd_pr__pfet_01v8 w=10 l=1
.ends"
    ota::paths [netlist::subcircuit $text tia_ota]
} -returnCodes error -match glob -result {no pair_b device*}

cleanupTests
