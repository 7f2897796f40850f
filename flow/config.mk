# SNALP control logic on the stock asap7 platform
SNALP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM       = asap7
export DESIGN_NAME    = snalp_ctrl
export VERILOG_FILES  = $(sort $(wildcard $(SNALP_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(SNALP_ROOT)/rtl
export SDC_FILE       = $(SNALP_ROOT)/flow/snalp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

export CORE_UTILIZATION = 30
export PLACE_DENSITY  = 0.45

export NUM_CORES      = 2
export OR_SEED        = 1
