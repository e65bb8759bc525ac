# Calibration logic flow settings

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

export FLOW_DIR      := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES  = $(FLOW_DIR)../rtl/cal_sar.sv
export SDC_FILE       = $(FLOW_DIR)constraint.sdc

export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The platform's power ring needs a core of about 100 um.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Repair both timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fit the clock tree to the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
# Decap cells break rule M1.b of the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED = 1
