# ----------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings for the sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

FLOW_DESIGN_DIR          := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION   = 20
export PLACE_DENSITY      = 0.60

# Both corners repaired
# The stock flow repairs one corner unless it is given both libraries.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing grid
# The platform's tracks miss the cells' grid, so the router spends its time
# on off-grid pins.
export MAKE_TRACKS        = $(FLOW_DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DESIGN_DIR)/fastroute.tcl

export NUM_CORES         ?= 2
