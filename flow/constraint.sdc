# ----------------------------------------------------------------------------
# constraint.sdc : range_ctrl at 10 MHz with a 5% derate
# ----------------------------------------------------------------------------

current_design range_ctrl

set period    100.0
set io_budget 20.0

create_clock -name clk -period $period [get_ports CLK]
set inputs [all_inputs -no_clocks]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port delays count from the mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $io_budget $inputs
set_input_delay  {*}$outside -min 1.0        $inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0        [all_outputs]

# RANGE is asynchronous to CLK and may change inside the setup window of the
# first synchroniser stage, which then resolves for a whole period before
# range_sync samples it. No setup or hold figure on that one arc means
# anything, so it is a false path; any other load of RANGE stays timed.
set first_stage [get_pins range_meta*/D]
if {[llength $first_stage] != 1} {
    error "constraint.sdc: [llength $first_stage] pins match the first synchroniser stage, not one"
}
set_false_path -from [get_ports RANGE] -to $first_stage
