TAVLOK_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TAVLOK_ROOT := $(abspath $(TAVLOK_FLOW)/..)

export PLATFORM        = asap7
export DESIGN_NAME     = tavlok_ctrl
export DESIGN_NICKNAME = tavlok_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(TAVLOK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(TAVLOK_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair and timing at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan, at about 58 % utilization; at 83 % the detailed route took 15 minutes
export DIE_AREA  = 0 0 28 28
export CORE_AREA = 1 1 27 27

export HOLD_SLACK_MARGIN = 20

# the router goes on past congestion, so a die too small to route ends with violations counted
# rather than an aborted global route
export GLOBAL_ROUTE_ARGS            = -congestion_iterations 30 -allow_congestion -verbose
export DETAILED_ROUTE_END_ITERATION = 20

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(TAVLOK_FLOW)/figures.tcl
