PYTHON ?= python3
VENV := .venv
HAVIC := $(VENV)/bin/python -m havic
# The sizing engine writes the op-amp's file, which the netlister reads as a
# block with its core's arrays. Its layout comes with the block's.
SIZED := designs/miller_opamp.toml
BLOCKS := designs/beta_ref.toml $(SIZED)
DESIGNS := $(filter-out $(BLOCKS),$(wildcard designs/*.toml))
CELLS := $(notdir $(DESIGNS:.toml=))
BLOCK_CELLS := $(notdir $(BLOCKS:.toml=))

.PHONY: all layouts netlists block-netlists check-layout rules tables size window scales crosscheck crosscheck-corners signoff test clean

all: layouts

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
layouts: $(VENV)/installed
	$(HAVIC) build $(DESIGNS) --out build
	$(HAVIC) netlist $(BLOCKS) --out build/netlist

# Rewrite the committed schematics from the design and block files
netlists: layouts
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS) $(BLOCK_CELLS))) netlists/

# Block netlists alone, without klayout
block-netlists: $(VENV)/installed
	$(HAVIC) netlist $(BLOCKS) --out netlists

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

# The reference current's window from the sized op-amp's budget
window: tables
	$(HAVIC) window --design designs/miller_opamp.toml

# Bias scales of M5 and M7 from the bias bench at every corner and temperature
scales: $(VENV)/installed
	$(HAVIC) scales --out havic/sizing/bias_scales.toml

crosscheck: tables
	$(HAVIC) crosscheck --design designs/miller_opamp.toml --out build/crosscheck

# The loop and step benches on the core at all 21 points, outside CI
crosscheck-corners: tables
	$(HAVIC) crosscheck --design designs/miller_opamp.toml --out build/crosscheck --corners --jobs 4

# SIGN-OFF
signoff: layouts
	signoff run signoff/opamp.toml

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
