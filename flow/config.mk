# huscal logic flow

PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

# Design
export DESIGN_NAME = huscal_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv \
                       $(PROJECT_ROOT)/rtl/trim_seq.sv \
                       $(PROJECT_ROOT)/rtl/huscal_logic.sv
export SDC_FILE      = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Clock tree
# The kit's Liberty allows a fanout of 8, and the tree must keep it too, at the leaves and along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# Put the tracks on the cells' grid and keep 30% of each layer free in global routing. With the platform's tracks,
# which miss the grid, and its 5% the routing of sar_ctrl alone took twice as long.
export MAKE_TRACKS   = $(PROJECT_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Fill with plain fillers only
# The decap cells carry Metal1 across the row, and the flow places fill after routing, where that metal could short
# to the wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two threads on the shared machine
export NUM_CORES = 2
