# ambraq_logic on ihp-sg13g2 through the stock flow (run by flow/flow.py)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = ambraq_logic
export DESIGN_NICKNAME = ambraq_logic
export PLATFORM        = ihp-sg13g2

# every rtl/*.sv, read by slang
export VERILOG_FILES        = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(FLOW_DIR)/../rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(FLOW_DIR)/ambraq.sdc

# Everything but the 10-bit div counter runs at 50 MHz, so synthesis maps for area.
export ABC_AREA = 1

# corners for repair
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.62
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# Two spare sites each side of a cell: the small cells hold up to four pins on five Metal2
# tracks, and without the gap detailed routing took twice as long to clear its shorts.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 holds in the clock tree too. Left to itself the tree builder
# takes sg13g2_buf_16 throughout, which costs 0.5 mW at 50 MHz.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 42

# Decaps are left out of the fill: placed after detailed routing they were not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
