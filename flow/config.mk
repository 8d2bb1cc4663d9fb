# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of tcr
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = tcr
export DESIGN_NICKNAME = tcr
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/tcr.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-CTS
# script finds the constraints under this name instead.
export TCR_SDC = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# corners and repair
# ----------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export NUM_CORES         = 2

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

# Fixed areas, because a utilization target on so few cells leaves a core
# narrower than the first TopMetal1 strap of the platform grid.
export DIE_AREA      = 0 0 130 130
export CORE_AREA     = 20 20 110 110
export PLACE_DENSITY = 0.5

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree by post_cts.tcl, with the constraints
# read again and clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# finish
# ----------------------------------------------------------------------------

# Filler cells only. The fill runs after detailed routing, and decap cells
# placed there are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
