export DESIGN_NAME = lamwell_cal
export PLATFORM = sky130hd

export VERILOG_FILES = rtl/lamwell_cal.sv
export SDC_FILE = flow/lamwell_cal.sdc

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v65.lib

# the platform sets the typical 1.8 V file, which the logic never sees
override export LIB_FILES = $(SLOW_LIB_FILES)

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
