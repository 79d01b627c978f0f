export DESIGN_NAME = tdc_control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tdc_control.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# run.sh names the slow and fast Liberty files, so that the flow repairs at the corners it is timed at
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# the platform's tracks miss the cells' grid, so these replace them
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# global route keeps 30 % of each layer free
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
