# ============================================================================
# config.mk        pll_ctrl settings for the OpenROAD flow scripts
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = pll_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/pll_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan

export CORE_UTILIZATION   = 50
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.62

# ---------------------------------------------------------------- repair

export TNS_END_PERCENT    = 100
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.15

# ---------------------------------------------------------------- route

export OR_SEED            = 1
