PDK_ROOT ?= /opt/pdk

.PHONY: all vectors test signoff function clean

all: cal vectors layout

include mk/cal.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/margin.mk

VECTOR_BENCHES := function access sense cross disturb stress

vectors: $(VECTOR_BENCHES:%=tests/cases/%.vec) $(VECTOR_BENCHES:%=tests/cases/%.inc)

tests/cases/%.vec tests/cases/%.inc: scripts/lamwell_vectors.py
	python3 scripts/lamwell_vectors.py $*

test: all
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet --disable-pip-version-check pytest
	python3 -m pytest -q tests

function: all
	signoff sim signoff/lamwell.toml function --corner tt

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
