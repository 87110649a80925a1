export PLATFORM = asap7
export DESIGN_NAME = sigwren_logic
export DESIGN_NICKNAME = sigwren_logic

export VERILOG_FILES = $(SIGWREN_ROOT)/rtl/sigwren_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SIGWREN_ROOT)/flow/constraint.sdc

# the slow library for synthesis, both corners for every repair and report
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# the typical library for the power report alone
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.40

# repair margins in ps, on top of the 5% derate
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 15

# 5% derate at every step that times the design
export PRE_GLOBAL_PLACE_TCL = $(SIGWREN_ROOT)/flow/derate.tcl
export PRE_RESIZE_TCL = $(SIGWREN_ROOT)/flow/derate.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SIGWREN_ROOT)/flow/derate.tcl
export PRE_CTS_TCL = $(SIGWREN_ROOT)/flow/derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SIGWREN_ROOT)/flow/derate.tcl
export PRE_FINAL_REPORT_TCL = $(SIGWREN_ROOT)/flow/derate.tcl
