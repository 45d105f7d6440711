PYTHON ?= python3
VENV := .venv
HAVIC := $(VENV)/bin/python -m havic
DESIGNS := $(wildcard designs/*.toml)
CELLS := $(notdir $(DESIGNS:.toml=))

.PHONY: all layouts netlists check-layout rules tables signoff test clean

all: layouts

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
layouts: $(VENV)/installed
	$(HAVIC) build $(DESIGNS) --out build

# Rewrite the committed schematics from the design files
netlists: layouts
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) netlists/

# OWN LAYOUT CHECKS
check-layout: layouts
	$(HAVIC) check-layout $(DESIGNS) --build build

# OWN RULE MEASUREMENTS
rules: layouts
	$(HAVIC) rules $(DESIGNS) --build build

# DEVICE TABLES FOR THE SIZING ENGINE
tables: $(VENV)/installed
	$(HAVIC) tables --out build/tables

# SIGN-OFF
signoff: layouts
	signoff run signoff/opamp.toml

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
