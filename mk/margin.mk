MARGIN_CORNERS ?= tt ss_cold
MARGIN_SAMPLES ?= 100

.PHONY: sense-margin
sense-margin: all
	for corner in $(MARGIN_CORNERS); do python3 scripts/sense_margin.py run $$corner --samples $(MARGIN_SAMPLES) -j 3 || exit 1; done
	python3 scripts/sense_margin.py record $(MARGIN_CORNERS) --out doc/sense_margin.rst
