# wattle_seq in the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = wattle_seq
export DESIGN_NICKNAME = wattle_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/wattle_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/wattle_seq.sdc

# both Liberty corners, so that repair sees the slow setup and the fast hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# on top of the SDC's 0.1 ns hold uncertainty
export HOLD_SLACK_MARGIN = 0.1

# nine rows of 80 sites, a little over the cells and the tree, with its own ringless grid
export DIE_AREA = 0 0 43.20 41.58
export CORE_AREA = 2.40 3.78 40.80 37.80
export PLACE_DENSITY = 0.85
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# no hold buffer inside the synchroniser
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/keep_sync.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill, they break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# own figures of the final block: violations before extraction, slack after it
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/violations.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
