# SPDX-License-Identifier: Apache-2.0
# conv through the stock sky130hd flow; flow/run.sh sets PROJECT_ROOT and WORK_HOME

export DESIGN_NAME     = conv
export DESIGN_NICKNAME = conv
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/conv.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/conv.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Timing corners. The kit has no view at 1.62 or 1.98 V, nor between 0 and
# 85 C: ss at -40 C and 1.60 V is its slowest near DVDD's range (slower than
# at 100 C), and ff at -40 C and 1.95 V its fastest.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
TYPICAL_LIB_FILE       = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

export NUM_CORES = 2
export OR_SEED   = 7
