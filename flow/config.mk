export DESIGN_NAME = sram256_cal
export DESIGN_NICKNAME = sram256_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAL_ROOT)/rtl/sram256_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CAL_ROOT)/flow/sram256_cal.sdc

# slow and fast corners repaired and reported together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 30 registers: a fixed 60 um square holds the power straps' 27 um pitch
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export POST_FINAL_REPORT_TCL = $(CAL_ROOT)/flow/corner_slack.tcl
