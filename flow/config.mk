FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# KUNOFF_PART is aon (the always-on part, on VDD) or core (the switched part,
# on the rail behind the header). Each is a block of its own with its own SDC.
KUNOFF_PART ?= core
ifeq ($(filter aon core,$(KUNOFF_PART)),)
  $(error KUNOFF_PART must be aon or core, not $(KUNOFF_PART))
endif

export DESIGN_NAME     = kunoff_search_$(KUNOFF_PART)
export DESIGN_NICKNAME = kunoff_search_$(KUNOFF_PART)
export PLATFORM        = ihp-sg13g2

# The clock gates and latches are the kit's cells, taken from Liberty. The
# behavioural stand-ins under sim/ must never reach synthesis.
export VERILOG_FILES      = $(ROOT_DIR)/rtl/kunoff_search_$(KUNOFF_PART).sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/kunoff_search_$(KUNOFF_PART).sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# The always-on part has a few dozen cells, far too few for a utilisation
# target to give a core that the platform's power ring fits around, so it
# gets a fixed 100 um core 20 um inside the die. Its ports face the switched
# part and get no buffers, which would only leak asleep.
ifeq ($(KUNOFF_PART),aon)
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export DONT_BUFFER_PORTS = 1
export ABC_AREA          = 1
export DONT_USE_CELLS    = sg13g2_nand2_2 sg13g2_and2_2 sg13g2_inv_2 sg13g2_buf_2
else
export CORE_UTILIZATION = 35
endif
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too. The always-on
# part's free clock reaches the clock gate alone and runs through sleep, so
# no tree gets latency balancing or dummy loads. Hold repair pays for the
# skew in data paths, which are quiet asleep.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
CTS_BUFFER = sg13g2_buf_2
ifeq ($(KUNOFF_PART),aon)
CTS_BUFFER = sg13g2_buf_1
endif
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list $(CTS_BUFFER) -no_insertion_delay -dont_use_dummy_load

# ROUTING
# The platform's tracks miss the cells' grid, so tracks and the global
# router's layer adjustment are our own.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
