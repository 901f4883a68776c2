FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = kunoff_search
export DESIGN_NICKNAME = kunoff_search
export PLATFORM        = ihp-sg13g2

# The clock gate is the kit's cell, taken from Liberty. The behavioural
# stand-in under sim/ must never reach synthesis.
export VERILOG_FILES      = $(ROOT_DIR)/rtl/kunoff_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/kunoff_search.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too. The branch ahead of
# the clock gate runs through sleep, so it gets no latency balancing against
# the gated branch (five delay buffers and a register subtree) and no dummy
# loads. Hold repair pays for that skew in data paths, which are quiet asleep.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list sg13g2_buf_2 -no_insertion_delay -dont_use_dummy_load

# ROUTING
# The platform's tracks miss the cells' grid, so tracks and the global
# router's layer adjustment are our own.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
