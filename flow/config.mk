# sar_control on ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/sar_control.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The stock flow repairs a single corner unless both are listed.
# The platform supplies SLOW_LIB_FILES and FAST_LIB_FILES.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Clock tree
# The kit's fanout limit of 8 binds the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill goes in after detailed routing. Decap cells are left out because their Metal1
# inside the row would short the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES = 2
export OR_SEED = 1
