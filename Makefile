# puncap: low-noise capacitive-antenna preamplifier
#
#   make          every bench at the typical corner, with its figures and the rows it judges
#   make test     the measurement package's tests, then `signoff run` on each configuration in signoff/
#   make setup    installs the packages that the project uses (both targets above call it first)
#   make tables   device tables (gm/ID, fT, VGS, VDsat, gamma, flicker) under build/tables
#   make input    rewrites circuit/puncap_input.sp from circuit/gen_input.py
#   make gds      draws the input core into build/gds/puncap_input.gds
#   make extract  extracts it and gathers its fingers into the schematic's units for the benches
#   make layout-png      redraws doc/puncap_input_layout.png from the GDS
#   make crossings       every bench once at the four crossings, into doc/crossings.rst (outside CI)
#   make width           model bench on the schematics at nine input widths, into doc/width.rst and doc/width.png (outside CI)
#   make contributions   noise of each block referred to the EMF at tt and ss_hot
#   make datasheet       curves and tables of doc/datasheet.rst from the sign-off run in RUN (outside CI)

SHELL := /bin/bash
.DEFAULT_GOAL := all
# Every Python step runs in the virtual environment that tools/setup.sh makes, the benches' scripts too.
VENV := build/venv
PYTHON ?= $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIGNOFF ?= signoff
BENCHES := ac noise loop startup ramp brownout trip ripple tone psrr incap dc model
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include tools/tables.mk
include layout/layout.mk
include crossings/crossings.mk
include tools/datasheet.mk
include tools/width.mk

.PHONY: all typical test pytest signoff input pending contributions setup
SETUP := build/setup.stamp

all: typical

typical: $(SETUP) extract
	@set -e; for bench in $(BENCHES); do $(SIGNOFF) sim signoff/puncap.toml $$bench --corner tt; done

contributions: $(SETUP) extract
	@set -e; for corner in tt ss_hot; do $(SIGNOFF) sim signoff/puncap.toml contrib --corner $$corner; done

input: $(SETUP)
	$(PYTHON) circuit/gen_input.py

gds tables: $(SETUP)

crossings: $(SETUP) extract

datasheet: $(SETUP)

width: $(SETUP)

test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP) extract
	@set -e; mkdir -p build; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log; \
	  test $${PIPESTATUS[0]} -eq 0; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

pending:
	@cat signoff/pending

setup: $(SETUP)

$(SETUP): requirements.txt tools/setup.sh
	tools/setup.sh
	@mkdir -p build && touch $@
