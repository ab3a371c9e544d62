# culmen_ctl through the stock ORFS flow; flow/run.sh copies this file, the SDC and the RTL
# to the run folder and sets CTL_RUN to it
export DESIGN_NAME = culmen_ctl
export DESIGN_NICKNAME = culmen_ctl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTL_RUN)/culmen_ctl.sv
export SDC_FILE = $(CTL_RUN)/constraint.sdc

# slow and fast Liberty, so that every repair sees both
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The core is far larger than the cells need, because the platform's met4 and met5
# straps stand 27 um apart from a 13.6 um offset: a 25 um core stops pdngen (PDN-0185).
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
