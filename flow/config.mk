# ORFS configuration of the wake-up sequencer on sky130hd

FLOW_CONFIG_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = slodrop_sequencer
export DESIGN_NICKNAME = slodrop_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_CONFIG_DIR)../rtl/slodrop_sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair at both sign-off corners, not only the platform's typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# A core of two power stripes in each direction. The stripes repeat every
# 27 um, so a smaller core gets none.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.4

export NUM_CORES = 2
export OR_SEED = 1
