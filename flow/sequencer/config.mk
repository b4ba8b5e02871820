# ORFS design configuration of the sequencer (ihp-sg13g2)

FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)constraint.sdc

# both corners are loaded in every step, so repair sees slow setup and fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan, wide enough for the stock grid's TopMetal1 straps
export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)fastroute.tcl

# The OR and the clock gate of the RTL are the clock path as designed. The
# flow must neither resize nor remove them, and sg13g2_lgcp_1 is on the
# platform's dont-use list, so they are marked dont_touch after synthesis.
export PRE_FLOORPLAN_TCL = $(FLOW_DESIGN_DIR)keep_clock_path.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)post_cts.tcl

# fillers without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DESIGN_DIR)fillers.tcl
