# cesta_seq through the stock flow

PROJECT_ROOT := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))..)
FLOW_DIR := $(PROJECT_ROOT)/flow

export DESIGN_NAME = cesta_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/cells/cesta_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair both corners
# The flow repairs one corner unless both libraries are loaded.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too, so leaves get clusters of 8 at most
# and the root gets buffers every 20 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Routing grid
# The platform's tracks miss the cell grid, so tracks and layer adjustment are set here.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
