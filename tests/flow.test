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
# Route metrics
# ============================================================================

test route-known {final count, not an iteration's} -body {
    flow::route_errors "{\n\t\"detailedroute__route__drc_errors__iter:0\": 14,\n\t\"detailedroute__route__drc_errors\": 0,\n}"
} -result 0

test route-missing {metrics without the count fail} -body {
    flow::route_errors "{\n\t\"detailedroute__route__drc_errors__iter:0\": 14,\n}"
} -returnCodes error -result {the route metrics hold no DRC count}

cleanupTests
