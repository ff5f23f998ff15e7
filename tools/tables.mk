# Device tables

TABLES_TOOLS := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
PYTHON ?= build/venv/bin/python3

.PHONY: tables
tables:
	$(PYTHON) $(TABLES_TOOLS)/tables.py --out build/tables
