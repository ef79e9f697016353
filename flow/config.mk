export DESIGN_NAME = test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/test_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the supply and temperature range
LIB_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a fixed die keeps two pitches of the met4 and met5 straps (27 um) over sixteen registers
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
