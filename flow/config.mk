FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = jwl_tm_counter
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/jwl_tm_counter.sv
export SDC_FILE = $(FLOW_DIR)/jwl_tm_counter.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# smallest core whose width and height both take the platform's TopMetal straps
export DIE_AREA = 0 0 91.2 94.5
export CORE_AREA = 17.76 18.9 73.44 75.6
export PLACE_DENSITY = 0.65

# The SDC is read again once the tree is built, with the ripple clocks, and timing is
# repaired there. The flow unsets SDC_FILE by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export COUNTER_SDC = $(SDC_FILE)

# the library's fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_4

export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
