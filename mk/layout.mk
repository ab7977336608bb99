PYTHON_EXE ?= python3

.PHONY: layout
layout: build/gds/lamwell_row.gds

build/gds/lamwell_row.gds: layout/lamwell_row.py
	$(PYTHON_EXE) layout/lamwell_row.py $@
