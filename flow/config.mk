# tune_fsm on sky130hd, stock ORFS flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
DUBLA_ROOT := $(abspath $(FLOW_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tune_fsm
export DESIGN_NICKNAME = tune_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(DUBLA_ROOT)/rtl/tune_fsm.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Fixed die. The platform's met4 and met5 straps are 27.2 um apart, so this core carries
# two or three of each, and the block sits near 61% utilisation.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 1
