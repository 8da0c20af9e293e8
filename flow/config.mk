# droop_ctrl on ihp-sg13g2, for the stock flow (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = droop_ctrl
export DESIGN_NICKNAME = droop_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/droop_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
