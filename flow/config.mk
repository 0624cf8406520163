# ------------------------------------------------------------------
# config.mk   range_ctrl on sky130hd through OpenROAD-flow-scripts
# ------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = range_ctrl
export DESIGN_NICKNAME    = range_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/range_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)range_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.6
export NUM_CORES          = 2
