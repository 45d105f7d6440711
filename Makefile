PYTHON ?= python3
VENV := .venv
HAVIC := $(VENV)/bin/python -m havic
# The sizing engine writes the op-amp's file, which the netlister reads as a
# block with its core's arrays. Its layout comes with the block's.
SIZED := designs/miller_opamp.toml
BLOCKS := designs/beta_ref.toml $(SIZED)
# Blocks that the composer lays out, each after the blocks it places. The
# op-amp's floorplan lies in designs/floorplans.
LAID_BLOCKS := designs/beta_ref.toml $(SIZED)
DESIGNS := $(filter-out $(BLOCKS),$(wildcard designs/*.toml))
CELLS := $(notdir $(DESIGNS:.toml=))
BLOCK_CELLS := $(notdir $(BLOCKS:.toml=))

.PHONY: all core-arrays layouts cell-layouts check-cell-layouts block-layouts core-layouts pictures netlists block-netlists check-layout rules antenna tables size window scales crosscheck crosscheck-corners least-cc signoff test clean

all: layouts

# ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# LAYOUTS AND NETLISTS
# The core's arrays are written from the sized file before the build, so a
# fault that patches the sized file rebuilds them
core-arrays: $(VENV)/installed
	$(HAVIC) core-arrays $(SIZED) --out designs

layouts: core-arrays
	$(HAVIC) build $(DESIGNS) --out build
	$(HAVIC) compose $(LAID_BLOCKS) --build build
	$(HAVIC) netlist $(BLOCKS) --out build/netlist

# Blocks alone, from arrays already built, for a fault that patches a block file
block-layouts: $(VENV)/installed
	$(HAVIC) compose $(LAID_BLOCKS) --build build

# The cells alone and our layout checks on them, for a fault that the
# composer refuses, since a block cannot be composed from it
cell-layouts: core-arrays
	$(HAVIC) build $(DESIGNS) --out build

check-cell-layouts: $(VENV)/installed
	$(HAVIC) check-layout $(DESIGNS) --build build

# The core's arrays and the blocks, for a fault that patches the sized file
CORE_DESIGNS = $(filter designs/miller_core_%,$(DESIGNS))
core-layouts: core-arrays
	$(HAVIC) build $(CORE_DESIGNS) --out build
	$(HAVIC) compose $(LAID_BLOCKS) --build build
	$(HAVIC) netlist $(BLOCKS) --out netlists

# Rewrite the committed schematics from the design and block files
netlists: layouts
	cp $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS) $(BLOCK_CELLS))) netlists/

# Block netlists alone, without klayout
block-netlists: $(VENV)/installed
	$(HAVIC) netlist $(BLOCKS) --out netlists

# Pictures of the laid-out blocks for the design notes, drawn by KLayout
pictures: layouts
	$(foreach cell,$(notdir $(LAID_BLOCKS:.toml=)),$(HAVIC) picture $(cell) --out doc/$(cell)_layout.png;)

# OWN LAYOUT CHECKS
check-layout: layouts
	$(HAVIC) check-layout $(DESIGNS) $(LAID_BLOCKS) --build build

# OWN RULE MEASUREMENTS
rules: layouts
	$(HAVIC) rules $(DESIGNS) $(LAID_BLOCKS) --build build

# The kit's antenna deck, which sign-off does not run, on every cell that
# the sign-off configuration lists with a layout
antenna: layouts
	$(HAVIC) antenna signoff/opamp.toml --out build/antenna

# DEVICE TABLES FOR THE SIZING ENGINE
tables: $(VENV)/installed
	$(HAVIC) tables --out build/tables

# SIZING
# Rewrite the op-amp's design file from the tables and the targets
size: tables
	$(HAVIC) size --out designs/miller_opamp.toml
	$(HAVIC) core-arrays $(SIZED) --out designs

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

# LEAST CC
# The block with one cap_cmim unit fewer than the design file's count, in a
# copy of the project, through the loop and step benches at every corner
# and temperature, outside CI. SAMPLES adds that many mismatch samples at
# CORNERS and TEMPS. signoff sim exits with 1 when a row misses, which is
# the result this run looks for.
CORNERS ?= tt,ss_wcs,ff_bcs,sf,fs,ff_bcs_lowvdd,ss_bcs_lowvdd
TEMPS ?= -40,27,125
SAMPLES ?= 0
CC_DESIGN := $(shell awk '/^\[capacitor\]/{c=1} c && /^units/{print $$3; exit}' $(SIZED))
CC_UNITS ?= $(shell echo $$(($(CC_DESIGN) - 1)))
JOBS ?= 2
LEAST_CC := build/least_cc/cc_$(CC_UNITS)_samples_$(SAMPLES)
least-cc: $(VENV)/installed
	rm -rf $(LEAST_CC)
	mkdir -p $(LEAST_CC)
	git ls-files designs signoff benches | xargs cp --parents -t $(LEAST_CC)
	sed -i '/^\[capacitor\]/,/^units/ s/^units = .*/units = $(CC_UNITS)/' $(LEAST_CC)/$(SIZED)
	$(HAVIC) netlist $(addprefix $(LEAST_CC)/,$(BLOCKS)) --out $(LEAST_CC)/netlists
	grep -c ' cap_cmim ' $(LEAST_CC)/netlists/miller_opamp.spice
	cd $(LEAST_CC) && for bench in loop step; do \
	    signoff sim signoff/opamp.toml $$bench --schematic --corner $(CORNERS) \
	        --at temp=$(TEMPS) --samples $(SAMPLES) -j $(JOBS) --out runs_$$bench > $$bench.txt; \
	    status=$$?; grep -v "^$$bench " $$bench.txt; [ $$status -le 1 ] || exit 1; \
	done

# SIGN-OFF
signoff: layouts
	signoff run signoff/opamp.toml

# One test a core, each ngspice run on one thread
TEST_JOBS ?= $(shell nproc)
test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -n $(TEST_JOBS)

clean:
	rm -rf build
