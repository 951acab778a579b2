export DESIGN_NAME = sorvane_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sorvane_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 62500

# repair and timing at both extremes
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the cells' fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# fill after routing, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
