PYTHON_EXE ?= python3

.PHONY: layout layout-picture
layout: build/gds/lamwell_row.gds

build/gds/lamwell_row.gds: layout/lamwell_row.py
	$(PYTHON_EXE) layout/lamwell_row.py $@

layout-picture: layout/lamwell_row.py
	$(PYTHON_EXE) layout/lamwell_row.py build/gds/lamwell_row.gds doc/lamwell_row.png

# wire capacitance that Magic extracted for the row's long nets, as figures of the row_wiring bench
ROW_NETLIST ?= $(SIGNOFF_NETLIST)

.PHONY: row-wiring
row-wiring:
	python3 scripts/row_wiring.py $(ROW_NETLIST) wl bl0 nw pw --pair bl0 blb0
