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
export HOLD_SLACK_MARGIN = 0.25

# The platform's power ring and TopMetal stripes need a core of about 100 um, so the die is
# set by hand and not from a utilisation.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.4

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill, they break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# own figures of the final block: violations before extraction, slack after it
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/violations.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
