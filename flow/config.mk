# ----------------------------------------------------------------------------
# config.mk   controller through the stock flow on sky130hd
# ----------------------------------------------------------------------------
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FOGSAR_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE           = $(FOGSAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.55

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100
