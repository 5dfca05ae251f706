# ----------------------------------------------------------------------------
# config.mk : range_ctrl in the stock sky130hd flow
# ----------------------------------------------------------------------------

PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = range_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(PROJECT_FLOW)/../rtl/range_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_FLOW)/constraint.sdc

# ============================================================================
# Floorplan
# ============================================================================

# Wide enough for two met4 straps of the stock grid
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.50

# ============================================================================
# Timing corners
# ============================================================================

# The platform names only the typical library; repair runs on both of these
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets follow the clock tree, so timing is repaired again once it is
# built, with the constraints read afresh. SDC_FILE is unset by then.
export RANGE_CTRL_SDC         = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it gets a site of room on each
# side at every legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_FLOW)/padding.tcl
export PRE_CTS_TCL          = $(PROJECT_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_FLOW)/padding.tcl
