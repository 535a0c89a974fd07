FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = biquad_ctrl
export DESIGN_NICKNAME = biquad_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/biquad_codes_pkg.sv $(PROJECT_DIR)/rtl/biquad_qdecode.sv $(PROJECT_DIR)/rtl/biquad_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The stock flow reads the period for ABC from the SDC in the SDC's unit (ns) and passes it on as
# picoseconds, so it is set here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# timing corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The power grid needs a core of about 29 um a side, so the area is given explicitly
# rather than by utilisation.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

export NUM_CORES ?= 2
