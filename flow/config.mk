# ----------------------------------------------------------------------------
# config.mk: ORFS settings of the Wimtoc controller on asap7
# ----------------------------------------------------------------------------

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ---------------------------------------------------------------- design
export PLATFORM           = asap7
export DESIGN_NAME        = wimtoc_ctrl
export DESIGN_NICKNAME    = wimtoc_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/wimtoc_ctrl.sdc

# ---------------------------------------------------------------- library and corners
# lvt and slvt cells, which synthesis and the repair both choose from. The d2 counters'
# gate has half a 3.01 GHz d2 period, which rvt misses by 75 ps and lvt alone by 14 ps
# at the slow corner.
export ASAP7_USE_VT   = LVT SLVT

# Synthesis maps to the slow library. Every later repair and report sees both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY_LB_ADDON = 0.30

# Congestion goes on to the detailed router, whose violations are the route row's figure,
# in place of stopping the flow in global routing.
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -allow_congestion -verbose

# ---------------------------------------------------------------- repair and run
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10
export OR_SEED            = 7
export NUM_CORES         ?= 2

# per-corner slack, window path and derate in reports/6_figures.rpt
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/figures.tcl
