# cayds_sinc3 on sky130hd through the stock ORFS flow (make -f $FLOW_HOME/Makefile)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cayds_sinc3
export DESIGN_NICKNAME = cayds_sinc3
export PLATFORM        = sky130hd

# SystemVerilog through yosys read_slang
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cayds_sinc3.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# signoff's sky130hd corners; they bracket 1.62-1.98 V, -40 to 85 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 1 MHz: area over speed
export ABC_AREA         = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# hold met with room at the fast corner
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 3
