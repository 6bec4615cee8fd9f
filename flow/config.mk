# ==============================================================================
# config.mk   ORFS design configuration of the back end
# ==============================================================================
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = backend
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT)/rtl/decimate_taps.sv $(PROJECT)/rtl/recombine.sv \
                            $(PROJECT)/rtl/decimate.sv $(PROJECT)/rtl/backend.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# A site of padding either side of every cell eases pin access. With it the
# global and detailed routers take 4 CPU-min on the back end, against 9 for
# an earlier cut of it without padding.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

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
