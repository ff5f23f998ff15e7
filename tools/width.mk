# Input width sweep

WIDTH_TOOLS := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
WIDTH_UNITS := 24 32 40 48 56 64 80 96 128
PYTHON ?= build/venv/bin/python3
SIGNOFF ?= signoff

.PHONY: width

# run the model bench on the schematics at each unit count, two at a time, and rewrite doc/width.png and doc/width.rst
width:
	$(PYTHON) $(WIDTH_TOOLS)/width.py --units $(WIDTH_UNITS) --jobs 2 --signoff $(SIGNOFF) \
	  --png doc/width.png --rst doc/width.rst
