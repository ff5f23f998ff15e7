# puncap_input layout

PYTHON ?= build/venv/bin/python3
SIGNOFF ?= signoff

# Keep the default goal of the Makefile that includes this one, which would otherwise become gds.
LAYOUT_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: gds extract layout-png

# write build/gds/puncap_input.gds
gds:
	$(PYTHON) layout/puncap_input.py

# extract it and gather its fingers into the schematic's units for the full-chain benches
extract: gds
	$(SIGNOFF) extract signoff/puncap_input.toml puncap_input
	$(PYTHON) layout/merge_fingers.py build/extracted/puncap_input.spice circuit/puncap_input.sp \
	  build/extracted/puncap_input_merged.spice

# plot it for the documentation
layout-png: gds
	$(PYTHON) layout/plot.py build/gds/puncap_input.gds doc/puncap_input_layout.png

.DEFAULT_GOAL := $(LAYOUT_DEFAULT_GOAL)
