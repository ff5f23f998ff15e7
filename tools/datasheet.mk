# Datasheet curves and tables

DATASHEET_TOOLS := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PYTHON ?= build/venv/bin/python3
RUN ?= build/signoff/puncap/spec
COMMIT ?= HEAD

.PHONY: datasheet

# draw the datasheet's curves and type its tables from one finished sign-off run of COMMIT
datasheet:
	$(PYTHON) $(DATASHEET_TOOLS)/datasheet.py --run $(RUN) --config signoff/puncap.toml --doc doc --commit $(COMMIT)
