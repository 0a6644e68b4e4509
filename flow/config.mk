# ============================================================================
# config.mk : ORFS configuration of the calibrator on sky130hd
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = calibrator
export DESIGN_NICKNAME    = calibrator
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/calibrator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The kit's adder map chains the timer's 31-bit prefix through half adders,
# about 6.5 ns at the slow corner, so ABC maps the arithmetic instead
export ADDER_MAP_FILE    :=

# ORFS unsets SDC_FILE before clock tree synthesis, so the hook reads this one
export CALIBRATOR_SDC     = $(PROJECT_ROOT)/flow/constraint.sdc

# Library corners
# The kit has no view at 1.62 V or 1.98 V. ss at 1.60 V and -40 C gives less
# setup slack than ss at 100 C (flops and buffers are slower cold at low
# supply), and ff at 1.95 V and -40 C less hold slack than ff at 100 C.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.45

# Timing repair
# The port delays follow the built clock tree, so repair runs in the hook
# after the tree, once the SDC has been read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.10
