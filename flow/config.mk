export DESIGN_NAME = fromb_ctrl
export DESIGN_NICKNAME = fromb_ctrl
export PLATFORM = ihp-sg13g2

FROMB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export FROMB_SDC = $(FROMB_FLOW)/constraint.sdc

export VERILOG_FILES = $(abspath $(FROMB_FLOW)/../rtl/fromb_ctrl.sv)
export SDC_FILE = $(FROMB_SDC)
export SYNTH_HDL_FRONTEND = slang

# repair at both library corners, from the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the tree's latencies in the port budgets
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FROMB_FLOW)/post_cts.tcl

# tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(FROMB_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(FROMB_FLOW)/fastroute.tcl

# fillers without decaps, placed before detailed routing so that the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FROMB_FLOW)/fill.tcl
