# ============================================================================
# config.mk  ORFS design configuration of the correction logic
# ============================================================================

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME        = correction
export DESIGN_NICKNAME    = correction
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/correction.sv
export SDC_FILE           = $(FLOW_SOURCE)/correction.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The cells' fanout limit of 8 applies to the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
