FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pocband_cal
export DESIGN_NICKNAME = pocband_cal
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/pocband_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing corners
# the cold slow corner is taken because at 1.60 V it is slower than the hot one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# power corner, read by the sign-off script only
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# floorplan
export CORE_UTILIZATION = 30

# clock tree of small buffers, because the default root and branch clkbuf_16 cells drew
# half the logic's power for 32 flops
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
