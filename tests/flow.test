# ----------------------------------------------------------------------------
# flow.test : figures read back from the range_ctrl flow
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] flow run.tcl]

# ============================================================================
# Report sessions
# ============================================================================

test figure-known {one figure among the timing reports} -body {
    flow::figure "Startpoint: RST_N (input port clocked by clk)\nfigure setup_ns 77.9480\nfigure hold_ns 0.7147\n" hold_ns
} -result 0.7147

test figure-missing {a figure not printed fails} -body {
    flow::figure "figure setup_ns 77.9480\n" hold_ns
} -returnCodes error -result {the report session printed 0 lines of hold_ns}

test figure-garbled {a figure that is no number fails} -body {
    flow::figure "figure hold_ns INF\n" hold_ns
} -returnCodes error -result {the report session printed hold_ns as INF}

# ============================================================================
# Setup checks
# ============================================================================

set unconstrained [deck::read_text [file join $here cases report_unconstrained.log]]

test checks-clean {an empty section passes} -body {
    flow::require_constrained slow "figure setup_ns 77.9667\nchecks begin\nchecks end\nfigure hold_ns 0.6356\n"
} -result {}

test checks-listed {each warning with its pins} -body {
    flow::setup_checks $unconstrained
} -result {{There is 1 output port missing set_output_delay} READY {There is 1 unconstrained endpoint} READY}

test checks-unconstrained {an unconstrained endpoint fails the corner, whatever its slack} -body {
    flow::require_constrained slow $unconstrained
} -returnCodes error -match glob -result {the slow corner fails its setup checks: *There is 1 unconstrained endpoint (READY)}

test checks-missing {a report without the section fails} -body {
    flow::require_constrained fast "figure setup_ns 77.9667\nfigure hold_ns 0.6356\n"
} -returnCodes error -result {the report session printed no single section of setup checks}

test checks-garbled {a line of another form fails} -body {
    flow::setup_checks "checks begin\n\[WARNING STA-0450\] unconstrained endpoint READY\nchecks end\n"
} -returnCodes error -result {unparsed line in the setup checks: [WARNING STA-0450] unconstrained endpoint READY}

# ============================================================================
# Route metrics
# ============================================================================

test route-known {final count, not an iteration's} -body {
    flow::route_errors "{\n\t\"detailedroute__route__drc_errors__iter:0\": 14,\n\t\"detailedroute__route__drc_errors\": 0,\n}"
} -result 0

test route-missing {metrics without the count fail} -body {
    flow::route_errors "{\n\t\"detailedroute__route__drc_errors__iter:0\": 14,\n}"
} -returnCodes error -result {the route metrics hold no DRC count}

cleanupTests
