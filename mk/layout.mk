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
	@for net in wl bl0 nw pw; do \
	  awk -v net=$$net 'toupper($$1) ~ /^C/ && ($$2 == net || $$3 == net) { sum += $$4 } \
	    END { if (sum <= 0) exit 1; printf "%s_fF = %.3f\n", net, sum * 1e15 }' $(ROW_NETLIST) || exit 1; \
	done
