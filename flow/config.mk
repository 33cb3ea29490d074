# Control logic through the ORFS flow for ASAP7
export PLATFORM        = asap7
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = boatswain_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/pll_ctrl.sdc

# Corners
# The platform synthesises at its fast corner unless told otherwise, so we map at the slow one.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.40
