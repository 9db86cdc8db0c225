# lysdelta_cal on the stock flow

export DESIGN_NAME = lysdelta_cal
export DESIGN_NICKNAME = lysdelta_cal
export PLATFORM = ihp-sg13g2

# The flow copy keeps these files beside this one.
export FLOW_COPY := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(FLOW_COPY)lysdelta_cal.sv
export SDC_FILE = $(FLOW_COPY)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 holds in the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid, because the platform's miss it and routing slows down.
export MAKE_TRACKS = $(FLOW_COPY)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_COPY)fastroute.tcl

# Decap cells beside routed cells break the kit's rules, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
