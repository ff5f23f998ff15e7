# Crossing runs

CROSSINGS_HOME := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CROSSINGS_BENCHES := ac noise loop startup ramp brownout trip ripple tone psrr incap dc model
PYTHON ?= build/venv/bin/python3
SIGNOFF ?= signoff

.PHONY: crossings

# run every bench once at each crossing, two at a time, and rewrite doc/crossings.rst
crossings:
	$(PYTHON) tools/crossings.py --config $(CROSSINGS_HOME)/puncap_crossings.toml \
	  --benches $(CROSSINGS_BENCHES) --signoff $(SIGNOFF) --jobs 2 --out doc/crossings.rst
