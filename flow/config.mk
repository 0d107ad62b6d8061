# Stock ORFS flow on ihp-sg13g2 for the SAR logic
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SAR_FLOW_DIR = $(FLOW_DIR)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of at least 100 um
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

# Fanout limit of 8 in the Liberty binds the clock tree too. At 100 um between
# buffers the tree's root drove all 16 leaf buffers, so the distance is 40 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export POST_CTS_TCL = $(FLOW_DIR)/gate_delay.tcl
