# ----------------------------------------------------------------------------
# config.mk : stock-flow settings of the controller
# ----------------------------------------------------------------------------

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT     := $(abspath $(CTRL_FLOW_DIR)/../..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = tg_ctrl
export DESIGN_NICKNAME    = tg_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/tg_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints are
# passed again under a name of the project's own.
export CTRL_SDC_FILE      = $(CTRL_FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs against the slow and the fast Liberty together, not only
# against the typical one that it reads by default.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(CTRL_FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port budgets hold for the built tree, so the constraints are read again
# before the timing repair that follows it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(CTRL_FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(CTRL_FLOW_DIR)/fastroute.tcl

# Decap cells placed after detailed routing break its rules, so only the
# plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
