# Calibration logic (tuning and start-up search) through the stock flow, ihp-sg13g2
SRX_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = srx_cal
export DESIGN_NICKNAME = srx_cal
export PLATFORM = ihp-sg13g2

# the correction table's package comes first
export VERILOG_FILES = $(addprefix $(SRX_FLOW_DIR)/../rtl/,srx_tune_table.sv srx_tune.sv srx_search.sv srx_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SRX_FLOW_DIR)/constraint.sdc

# both Liberty corners in every step, so repair sees slow setup and fast hold
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(SRX_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SRX_FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner on its own, after the flow's final report
export POST_FINAL_REPORT_TCL = $(SRX_FLOW_DIR)/corner_slack.tcl

export NUM_CORES = 1
