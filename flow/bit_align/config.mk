export DESIGN_NAME = bit_align
export DESIGN_NICKNAME = bit_align
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bit_align.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/bit_align/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
export OR_SEED = 7
