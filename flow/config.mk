# sar_ctrl on ihp-sg13g2: settings for the stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# The stock flow repairs one corner unless given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# about 4200 um2 of cells
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The clock reaches about 75 flops: left to itself CTS builds the tree of buf_16, whose
# internal power was most of the tree's.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decaps; placed before detailed routing, so the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
