# gimtherm logic on sg13g2_stdcell

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SOURCE_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = gimtherm_logic
export DESIGN_NICKNAME = gimtherm_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(SOURCE_DIR)/clock_gate.sv $(SOURCE_DIR)/sequencer.sv \
                       $(SOURCE_DIR)/decimator.sv $(SOURCE_DIR)/gimtherm_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair both timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The stdcell Liberty limits fanout to 8, and the clock tree must keep to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# tracks on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
