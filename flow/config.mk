# ----------------------------------------------------------------------------
# config.mk   Stock-flow settings for the Gleqa symbol logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = gleqa_ctrl
export DESIGN_NICKNAME = gleqa_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/gleqa_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# timing corners
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
# The platform's power ring takes 16.5 um outside the core, so the core keeps
# 20 um from the die edge. It snaps inwards to the rows and sites, and is
# drawn large enough to keep at least 100 um a side after that.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.30

# The platform's own tracks miss the cell grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# clock tree
# ----------------------------------------------------------------------------
# Liberty allows a fanout of 8 on every net, the tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ----------------------------------------------------------------------------
# routing and finish
# ----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells only, no decap
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# fixed router seed, two threads
export OR_SEED   = 42
export NUM_CORES = 2

# slack at each corner, beside the finish report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
