FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners
# Without CORNERS the stock flow loads only the typical library. The platform
# gives SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
# About 6,500 um2 of cells from synthesis, so 40% gives a core of about 127 um a
# side, enough edge for the 102 pins.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# clock tree
# Liberty's fanout limit of 8 binds the tree too. At 100 um the root drove
# sixteen leaf buffers, so 50 um adds a level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
# Put tracks on the cells' grid, which the platform's tracks miss.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
