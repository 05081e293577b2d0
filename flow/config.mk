# ----------------------------------------------------------------------------
# config.mk   controller through the stock flow on sky130hd
# ----------------------------------------------------------------------------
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
# SLOW_LIB_FILES and FAST_LIB_FILES are exported by run_flow.sh, so that the
# flow and the final timing report read the same Liberty files.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.2
export TNS_END_PERCENT    = 100
