FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = rimtrip_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
  rimtrip_logic.sv rimtrip_encoder.sv rimtrip_sequencer.sv rimtrip_histogram.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the stock SDC_FILE is gone by the time POST_CTS_TCL runs
export RIMTRIP_SDC = $(FLOW_DIR)/constraint.sdc

# both corners repaired at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.50

# Liberty's fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Left to itself the tree builder takes sg13g2_buf_16 throughout, and the ungated
# part of the tree, which toggles while converting, then draws nearly as much as
# the registers it clocks. Small buffers are enough for fanouts of 8.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# timing repaired after the tree against the SDC with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# the platform's tracks miss the cells' grid, which slows routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap goes in after routing, because fill placed ahead of it leaves
# no room for the diodes of the router's antenna repair.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
