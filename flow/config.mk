export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/sinc3.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.65

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree, within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree from post_cts.tcl instead, once the port budgets have been
# measured against the built tree. SDC_FILE is gone by then, so the path travels under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export DECIMATOR_SDC = $(SDC_FILE)

# routing grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
