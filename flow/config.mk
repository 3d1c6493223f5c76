# cal_ctrl in the stock ORFS flow

FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cal_ctrl.sv $(PROJECT_ROOT)/rtl/cal_clock_gate.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners repaired by the flow
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
export MAKE_TRACKS      = $(FLOW_DESIGN_DIR)tracks.tcl

# A free site on each side of every cell eases pin access on Metal2, where
# the detailed router otherwise spends most of its time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty allows a fanout of 8, and that binds the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree drives under a hundred sinks, and the largest buffers would spend
# more power in the tree than the registers do.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Port budgets follow the tree, so timing is repaired once the tree is built
# and the constraints have been read again. SDC_FILE is no longer set then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)post_cts.tcl
export CAL_CTRL_SDC           = $(SDC_FILE)

# Routing
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)fastroute.tcl

# The decap cells are left out of the fill, which keeps the routed design clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
