# Sequencer on ihp-sg13g2, run as make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

# Build tree
# Nothing is written into $FLOW_HOME or the source tree.
export WORK_HOME    ?= $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT ?= base

# Sources
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners
# The flow repairs against both Liberty extremes, not the typical view alone.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty caps every fanout at 8, the clock tree included. With 100 um between buffers the
# root of clk_ref drove 16 leaf buffers, so the distance is halved.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Decap cells break rule M1.b in the kit's DRC deck, so only fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export NUM_CORES ?= 2
export OR_SEED   ?= 1
