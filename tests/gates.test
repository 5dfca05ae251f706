# ----------------------------------------------------------------------------
# gates.test : gate netlist to transistor-level SPICE
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure gates.tcl]

proc read_case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc library {} {
    return [gates::library [read_case gates_library.spice]]
}

# The small module with one line replaced
proc small_with {old new} {
    set text [read_case gates_small.v]
    if {[string first $old $text] < 0} {
        error "no '$old' in gates_small.v"
    }
    return [string map [list $old $new] $text]
}

# ============================================================================
# Library
# ============================================================================

test library-ports {ports in order, continuation line joined} -body {
    set cells [library]
    list [dict get $cells sky130_fd_sc_hd__dfrtp_1] [dict size $cells]
} -result {{CLK D RESET_B VGND VNB VPB VPWR Q} 3}

# ============================================================================
# Mapping
# ============================================================================

test map-known {pins by name in library order, bus bits, constants, assigned ports} -body {
    gates::subcircuit [gates::module [read_case gates_small.v]] [library]
} -result [read_case gates_small.spice]

test map-escaped {escaped names and bus bits become plain nodes} -body {
    set text [small_with {.Y(_0_),} {.Y(\n$1[3] ),}]
    set text [string map [list {.D(_0_)} {.D(\n$1[3] )}] $text]
    lindex [split [gates::subcircuit [gates::module $text] [library]] \n] 1
} -result {x_1_ A Q VSS VSS VDD VDD n_1_3 sky130_fd_sc_hd__nand2_1}

test map-open {an open pin gets a node of its own} -body {
    set text [small_with {.Y(_0_)} {.Y()}]
    lindex [split [gates::subcircuit [gates::module $text] [library]] \n] 1
} -result {x_1_ A Q VSS VSS VDD VDD open__1__Y sky130_fd_sc_hd__nand2_1}

test map-port-tie {two ports joined by an assignment get a tie} -body {
    set text [small_with {assign Q = state[1];} {assign Q = state[1];
  assign Y = Q;}]
    set text [string map [list {assign Y = state[0];} {}] $text]
    set text [string map [list {.Y(state[0])} {.Y(_0_)}] $text]
    set lines [split [gates::subcircuit [gates::module $text] [library]] \n]
    lindex $lines end-2
} -result {rtie1 Q Y 1}

# ============================================================================
# Failures
# ============================================================================

test fail-cell {a cell missing from the library} -body {
    set text [small_with sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_4]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {line 16: cell sky130_fd_sc_hd__nand2_4 of _1_ is not in the library}

test fail-pin {a pin the cell does not have} -body {
    set text [small_with {.A(A)} {.C(A)}]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nand2_1 has no pin C*}

test fail-unconnected {a pin left out of the instance} -body {
    set text [small_with {.B(1'b1),} {}]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {*pin B of _3_*not connected}

test fail-garbled {a line that is no declaration, instance or assignment} -body {
    gates::module [small_with {  wire _0_;} {  always @(posedge CLK) q <= d;}]
} -returnCodes error -match glob -result {line 14: cannot map: always*}

test fail-connection {connections without their comma} -body {
    gates::module [small_with {.B(state[1]),} {.B(state[1])}]
} -returnCodes error -match glob -result {*cannot map the connections of _1_*}

test fail-semicolon {a file cut off in a statement} -body {
    gates::module [string range [read_case gates_small.v] 0 end-30]
} -returnCodes error -match glob -result {*without its semicolon*}

test fail-whole-bus {a bus on a one-bit pin} -body {
    set text [small_with {.A(A)} {.A(state)}]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {*whole bus state on pin A of _1_}

test fail-fold-bus {a bus bit and a net that fold into one SPICE node} -body {
    set text [small_with {  wire _0_;} {  wire _0_;
  wire [3:0] bus;
  wire bus_2;}]
    set text [string map [list {.D(_0_)} {.D(bus[2])} {.B(1'b1)} {.B(bus_2)}] $text]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {line 29: bus_2 and bus\[2\] both map to node bus_2}

test fail-fold-case {SPICE folds case, so a and A would meet} -body {
    set text [small_with {  wire _0_;} {  wire _0_;
  wire a;}]
    set text [string map [list {.D(_0_)} {.D(a)}] $text]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {*a and A both map to node a}

test fail-supply-short {assignments that tie VDD to VSS} -body {
    set text [small_with {assign Q = state[1];} {assign Q = state[1];
  assign _0_ = 1'b0;
  assign _0_ = 1'b1;}]
    gates::subcircuit [gates::module $text] [library]
} -returnCodes error -match glob -result {assignments tie VDD to VSS*}

test fail-missing-file {a gate netlist that is not there} -body {
    gates::convert [file join $here cases no_such_netlist.v] \
        [makeFile {} unused.spice] [file join $here cases gates_library.spice]
} -returnCodes error -match glob -result {cannot read *no_such_netlist.v}

test fail-no-output {a failed conversion leaves no output file} -body {
    set output [file join [temporaryDirectory] failed.spice]
    file delete $output
    set netlist [makeFile [small_with sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_4] bad.v]
    catch {gates::convert $netlist $output [file join $here cases gates_library.spice]}
    file exists $output
} -result 0

# ============================================================================
# Library of extracted cells
# ============================================================================

# A folder with one view for each cell of the library case, as signoff
# extract writes them, with the texts of REPLACED in place of those cells' views
proc extracted_views {name {replaced {}}} {
    set folder [makeDirectory $name]
    set text [read_case gates_library.spice]
    foreach {cell ports} [library] {
        set start [string first ".subckt $cell " $text]
        if {$start < 0} {
            error "no view of $cell in gates_library.spice"
        }
        set end [string first .ends $text $start]
        set view "[string range $text $start [expr {$end + 4}]]\n"
        if {[dict exists $replaced $cell]} {
            set view [dict get $replaced $cell]
        }
        makeFile "* $cell, extracted by Magic\n$view" $cell.spice $folder
    }
    return $folder
}

proc join_case {folder} {
    set output [file join [temporaryDirectory] joined.spice]
    file delete $output
    set netlist [makeFile [read_case gates_small.v] small.v]
    gates::join_library $netlist $folder $output [file join $::here cases gates_library.spice]
    return $output
}

test cells-used {each cell of the module once, sorted} -body {
    gates::cells [gates::module [read_case gates_small.v]]
} -result {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__nand2_1}

test join-known {the views of the used cells under a header, others left out} -body {
    set text [viewFile [join_case [extracted_views views]]]
    list [regexp -all -line {^\.subckt \S+} $text] [dict keys [gates::library $text]] \
        [regexp -line {^\* Written by measure/gates.tcl from \S+small.v} $text]
} -result {2 {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__nand2_1} 1}

test join-missing {a cell that the extraction did not write fails} -body {
    set folder [extracted_views missing]
    file delete [file join $folder sky130_fd_sc_hd__nand2_1.spice]
    join_case $folder
} -returnCodes error -match glob -result {no extracted view of sky130_fd_sc_hd__nand2_1*}

test join-ports {a view whose ports differ from the kit's fails} -body {
    join_case [extracted_views ports {sky130_fd_sc_hd__nand2_1
".subckt sky130_fd_sc_hd__nand2_1 A B VGND VPB VPWR Y\n.ends\n"}]
} -returnCodes error -match glob -result {sky130_fd_sc_hd__nand2_1 has the ports A B VGND VPB VPWR Y in *}

test join-empty {a view without its subcircuit fails} -body {
    join_case [extracted_views empty {sky130_fd_sc_hd__dfrtp_1 "* nothing\n"}]
} -returnCodes error -match glob -result {*holds {}, not the one cell sky130_fd_sc_hd__dfrtp_1}

test join-no-output {a failed join leaves no library} -body {
    set folder [extracted_views failed]
    file delete [file join $folder sky130_fd_sc_hd__dfrtp_1.spice]
    catch {join_case $folder}
    file exists [file join [temporaryDirectory] joined.spice]
} -result 0

cleanupTests
