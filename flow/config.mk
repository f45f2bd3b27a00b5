export DESIGN_NAME     = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM        = sky130hd

PROJECT_FLOW_DIR = $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SKY130HD_LIBS    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(abspath $(PROJECT_FLOW_DIR)/../rtl/cal_fsm.sv)
export SDC_FILE           = $(PROJECT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders are left to ABC, because the platform's full-adder ripple chains missed setup by about
# 4 ns at the slow corner
export ADDER_MAP_FILE :=

# CORNERS
# The kit's Liberty nearest the macro's ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 105 C) corners
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
