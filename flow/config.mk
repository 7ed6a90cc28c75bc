# ============================================================================
# config.mk    ORFS design settings of caetone_ctrl on sky130hd
# ============================================================================
export DESIGN_NAME            = caetone_ctrl
export DESIGN_NICKNAME        = caetone_ctrl
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(CAETONE_ROOT)/rtl/caetone_ctrl.sv
export SDC_FILE               = $(CAETONE_ROOT)/flow/caetone_ctrl.sdc
export SYNTH_HDL_FRONTEND     = slang

# ---------------------------------------------------------------- corners
# The kit has no Liberty at the analog corners (ss, 1.62 V, -20 C and ff,
# 1.98 V, 85 C), so the nearest libraries beyond them are used.
SKY130_LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES         = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION       = 35
export PLACE_DENSITY          = 0.55
export CORE_MARGIN            = 2

# ---------------------------------------------------------------- timing repair
# The stock repair inside CTS is skipped. post_cts.tcl reads the SDC again
# once the tree is built, so the clock is propagated when repair_timing runs.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CAETONE_SDC            = $(CAETONE_ROOT)/flow/caetone_ctrl.sdc
export POST_CTS_TCL           = $(CAETONE_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(CAETONE_ROOT)/flow/corner_slack.tcl
