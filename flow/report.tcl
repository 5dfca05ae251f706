# ----------------------------------------------------------------------------
# report.tcl : routed range_ctrl timed at one corner
# ----------------------------------------------------------------------------

read_db      $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIBERTY)
read_spef    $::env(REPORT_SPEF)

# The port budgets are taken against the built tree, as in the flow
set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)

# Timing
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Constraint checks
# Everything between the markers is parsed by run.tcl, which fails on any
# warning, an unconstrained endpoint above all: no slack is reported for it.
puts "checks begin"
check_setup -verbose
puts "checks end"

puts [format "figure setup_ns %.4f" [worst_slack -max]]
puts [format "figure hold_ns %.4f" [worst_slack -min]]

# Routed layout
set antennas [check_antennas]
puts "figure antennas $antennas"

set cells 0
set area  0.0
set block [ord::get_db_block]
set unit  [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[regexp {__(fill|decap|tapvpwrvgnd)} [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
}
puts "figure cells $cells"
puts [format "figure area_um2 %.2f" $area]
