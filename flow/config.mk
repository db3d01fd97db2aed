FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = weiqpll_ctrl
export DESIGN_NICKNAME = weiqpll_ctrl

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../logic/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis at the slow corner, repair and reports at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export DIE_AREA = 0 0 30 30
export CORE_AREA = 1.08 1.08 28.92 28.92
export PLACE_DENSITY = 0.55

# ps, so that hold is met after routing at both corners
export HOLD_SLACK_MARGIN = 15

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
