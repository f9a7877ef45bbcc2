# sequencer on ihp-sg13g2

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# corners
# The flow repairs only the corners it is given, so both judged corners are
# loaded, and hold is repaired with some margin.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The Liberty fanout limit of 8 also binds the tree, so leaves are clustered by
# eight and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cell grid, so tracks and the global routing
# adjustment are set here.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with filler cells only. The platform's list includes decap cells, which
# are placed after detailed routing without regard to the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# corner reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
