# rhs_test_seq on sg13g2_stdcell through the stock flow
export DESIGN_NAME = rhs_test_seq
export DESIGN_NICKNAME = rhs_test_seq
export PLATFORM = ihp-sg13g2

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rhs_test_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/rhs_test_seq.sdc

# repair at the slow and fast corners, not at typical alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, because the platform's tracks miss it.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
