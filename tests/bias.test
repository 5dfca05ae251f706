# ----------------------------------------------------------------------------
# bias.test : OTA bias sources found by their nets
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches bias.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc ota {lines} {
    return ".subckt tia_ota VDD VSS INP INN OUT IB TRIM_A TRIM_B\n[join $lines \n]\n.ends\n"
}

# ============================================================================
# Finding the copies
# ============================================================================

test sources-extracted {split fingers grouped, diode and dummies left out} -body {
    set body [netlist::subcircuit [read_case ota_extracted.spice] tia_ota]
    bias::sources $body
} -result {tail {tail {x1 x2}} stage2 {out {x3 x4}}}

test sources-schematic {one device each, as xschem writes them} -body {
    set text [ota {
        "XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=80 nf=1"
        "XM6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1600 nf=20"
        "XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=320 nf=4"
    }]
    bias::sources [netlist::subcircuit $text tia_ota]
} -result {tail {tail xmt} stage2 {out xm6}}

test sources-nmos-ignored {an NMOS on IB is no copy} -body {
    set text [ota {
        "XM6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10"
        "XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10"
        "XMN VDD IB NODE VSS sky130_fd_pr__nfet_01v8 L=1 W=1"
    }]
    bias::sources [netlist::subcircuit $text tia_ota]
} -result {tail {tail xmt} stage2 {out xm6}}

test sources-no-stage2 {no copy on OUT fails} -body {
    set text [ota {"XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10"}]
    bias::sources [netlist::subcircuit $text tia_ota]
} -returnCodes error -result {no PMOS copy of IB drives OUT}

test sources-two-tails {two candidate tail nets fail} -body {
    set text [ota {
        "XM6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10"
        "XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10"
        "XMX OTHER IB VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=10"
    }]
    bias::sources [netlist::subcircuit $text tia_ota]
} -returnCodes error -match glob -result {expected one tail net*found 2*}

# ============================================================================
# Probed copy
# ============================================================================

test probed-rewrites {drains moved to probes, ammeters added, others kept} -body {
    set text [read_case ota_extracted.spice]
    set groups [bias::sources [netlist::subcircuit $text tia_ota]]
    set probed [bias::probed $text tia_ota tia_ota_probed $groups]
    set body [netlist::subcircuit $probed tia_ota_probed]
    set nodes {}
    foreach device [dict get $body devices] {
        dict set nodes [dict get $device name] [dict get $device nodes]
    }
    list [dict get $nodes x1] [dict get $nodes x2] [dict get $nodes x4] [dict get $nodes x7] \
        [dict get $nodes vprobe_tail] [dict get $nodes vprobe_stage2]
} -result {{vdd ib probe_tail vdd} {probe_tail ib vdd vdd} {probe_stage2 ib vdd vdd} {trim_a inn tail tail} {probe_tail tail} {probe_stage2 out}}

test probed-missing {a netlist without the OTA fails} -body {
    bias::probed ".subckt other A\n.ends\n" tia_ota tia_ota_probed {}
} -returnCodes error -result {no subcircuit tia_ota}

test main-no-environment {the command fails without its environment} -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_NETLIST -u SIGNOFF_HEADER \
        [info nameofexecutable] [file join $root benches bias.tcl] 2>@1} output]
    list $status [string match "*is not set*" $output]
} -result {1 1}

cleanupTests
