# nahanni_logic through the stock flow on sky130hd
export DESIGN_NAME = nahanni_logic
export DESIGN_NICKNAME = nahanni_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(NAHANNI_ROOT)/rtl/nahanni_logic.sv
export SDC_FILE = $(NAHANNI_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both corners that sign-off times
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export OR_SEED = 7
