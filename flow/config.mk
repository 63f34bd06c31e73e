# Channel controller in the stock flow

export DESIGN_NAME = channel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/channel_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/channel_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 180 180
export CORE_AREA = 20.16 22.68 160.32 158.76
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40
# The smallest buffers keep the tree's power down. The platform's default
# picks sg13g2_buf_16, which doubled the controller's power at 100 MHz.
export CTS_BUF_LIST = sg13g2_buf_2

# Routing
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export OR_SEED = 42

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
