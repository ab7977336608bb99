PDK_ROOT ?= /opt/pdk

CAL_BUILD := build/cal
CAL_RTL := rtl/lamwell_cal.sv
CAL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CAL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: cal
cal: $(CAL_BUILD)/lamwell_cal.vvp $(CAL_BUILD)/lamwell_cal_cells.sp

$(CAL_BUILD)/lamwell_cal.vvp: $(CAL_RTL)
	@mkdir -p $(CAL_BUILD)
	iverilog -g2012 -s lamwell_cal -o $@ $<

$(CAL_BUILD)/lamwell_cal_cells.sp: $(CAL_RTL) scripts/cal_cells.py
	@mkdir -p $(CAL_BUILD)
	python3 scripts/cal_cells.py --rtl $(CAL_RTL) --liberty $(CAL_LIBERTY) --kit-spice $(CAL_KIT_SPICE) --out $@
