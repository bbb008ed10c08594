# ldo_ctrl on sky130hd through the stock OpenROAD flow
export DESIGN_NAME     = ldo_ctrl
export DESIGN_NICKNAME = ldo_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_ctrl.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/ldo_ctrl.sdc

# The core is sized for two met4 and two met5 straps of the power grid, not for the cells,
# which fill about a fifth of it.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# VDIG runs from 1.62 to 1.98 V over -40 to 85 C
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
