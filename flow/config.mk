# Control logic through the ORFS flow for ASAP7; FLOW_ROOT is the project's root
export PLATFORM        = asap7
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = boatswain_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/pll_ctrl.sdc

# Corners
# The platform maps at its fast corner unless told otherwise, so synthesis uses the slow one.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
# Hold is repaired with both corners loaded, and the margin covers the 5 % derate of the timing run.
export HOLD_SLACK_MARGIN = 20

# Synthesis
# The platform's adder map builds every counter from a ripple of HAxp5 cells, which left the CLK8
# Gray counters 34 ps inside their 800 ps period at the slow corner. Without it the adders go
# through Yosys's own carry lookahead and ABC, at about 6 % more cell area.
export ADDER_MAP_FILE =

# Floorplan
# Global routing uses about 7 % of the tracks at 30 %, and detailed routing is limited by pin
# access between neighbouring cells rather than by tracks. Two sites of padding either side of
# every cell cut the pin-access time from 70 s to 14 s; the density covers the padded area.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Routing
# Overflow in global routing is passed on to detailed routing, so that a floorplan that does not
# fit ends in violations that the bench counts rather than in a stop with no figure.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose -allow_congestion
# This block routes clean in its fourth pass. A route still dirty after seven (iterations 0 to 6)
# will not converge in reasonable time, so it stops there and its violations are counted as they stand.
export DETAILED_ROUTE_END_ITERATION = 6
