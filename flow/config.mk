# adc_logic through ORFS on ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/adc_logic.sv $(ROOT_DIR)/rtl/adc_timing.sv $(ROOT_DIR)/rtl/adc_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)adc_logic.sdc

# repair and report at both Liberty corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# size the core loosely for a small block
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The platform's tracks miss the cells' grid, so routing would crawl.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# fill without decaps, placed ahead of detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl
