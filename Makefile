PYTHON ?= python3
VENV := .venv
HAVIC := $(VENV)/bin/python -m havic
# Block files come from the sizing engine, and the compiler does not build them yet
BLOCKS := designs/miller_opamp.toml
DESIGNS := $(filter-out $(BLOCKS),$(wildcard designs/*.toml))
CELLS := $(notdir $(DESIGNS:.toml=))

.PHONY: all layouts netlists check-layout rules tables size crosscheck signoff test clean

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

# SIZING
# Rewrite the op-amp's design file from the tables and the targets
size: tables
	$(HAVIC) size --out designs/miller_opamp.toml

crosscheck: tables
	$(HAVIC) crosscheck --design designs/miller_opamp.toml --out build/crosscheck

# SIGN-OFF
signoff: layouts
	signoff run signoff/opamp.toml

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
