RS_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RS_RTL_DIR  := $(abspath $(RS_FLOW_DIR)/../rtl)

export DESIGN_NAME     = rs_control
export DESIGN_NICKNAME = rs_control
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RS_RTL_DIR)/rs_control_pkg.sv \
                       $(RS_RTL_DIR)/rs_gray_counter.sv \
                       $(RS_RTL_DIR)/rs_channel_latch.sv \
                       $(RS_RTL_DIR)/rs_control.sv
export SDC_FILE = $(RS_FLOW_DIR)/rs_control.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# both Liberty corners in every repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(RS_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(RS_FLOW_DIR)/fastroute.tcl

export USE_FILL = 1
