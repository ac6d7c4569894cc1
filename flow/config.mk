# OpenROAD-flow-scripts configuration of the calibration logic (flow/run.sh)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = segloc_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/segloc_cal.sv
export SDC_FILE = $(FLOW_DIR)/segloc_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, each repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
# The platform's 17.5 um margin leaves about 1 um between the die edge and the outer power
# ring, whose via stacks then crowd the pins; the router spent 15 iterations on one spacing
# error between them.
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too, so leaves get at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after detailed routing are never checked against the routes, so only fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# each corner's worst slack after routing
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
