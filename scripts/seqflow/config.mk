SEQFLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = seqflow
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(SEQFLOW_DIR)/../../rtl/sequencer.sv)
export SDC_FILE           = $(SEQFLOW_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock stop, clock gate and their clock nets left as instantiated
export POST_PDN_TCL = $(SEQFLOW_DIR)/keep_clock_gate.tcl

# floorplan
export CORE_UTILIZATION = 15
export PLACE_DENSITY    = 0.55
export MAKE_TRACKS      = $(SEQFLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(SEQFLOW_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap, whose leakage counts in power-down
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQFLOW_DIR)/fill_before_route.tcl

export NUM_CORES = 1
