# ==============================================================================
# config.mk   ORFS design configuration of the recombination
# ==============================================================================
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = recombine
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/recombine.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are given. Slow is the
# supply's low end hot, and fast its high end cold, the nearest the kit
# characterises to 1.62 V, 85 C and 1.98 V, -40 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
