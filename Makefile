# MENOS main job: netlists and layouts from the committed sizes file
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIZES := cells/ota_sizes.toml
LG_SIZES := cells/ota_lg_sizes.toml
COMPARATOR_SIZES := cells/comparator_sizes.toml
CHANNEL_SIZES := cells/channel_sizes.toml specs/channel.toml
VECTORS ?= tests/cases/logic_vectors.txt
RTL ?= rtl
RTL_BUILD ?= build/rtl
TEST_WORKERS ?= auto

# One stamp for each Python (a venv has its own), so that another Python installs again
PYTHON_ID := $(shell $(PYTHON) -c "import hashlib, sys; print(hashlib.sha1(sys.prefix.encode()).hexdigest()[:12])")
INSTALLED := build/python/$(PYTHON_ID).installed
TEST_INSTALLED := build/python/$(PYTHON_ID).test-installed

.PHONY: all sizes trim-sizes sizing-check netlist layout layout-pictures guard-rings latchup centroid-check cap-check vectors rtl-check logic-check trim-check settle-check dc-paths test signoff clean

all: netlist layout

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e .
	mkdir -p $(@D)
	touch $@

$(TEST_INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p $(@D)
	touch $@ $(INSTALLED)

# Resizing rewrites the committed sizes files, so it is not part of the main job
sizes: | $(INSTALLED)
	$(PYTHON) -m menos sizes

# The [trim] table of the channel's sizes file, from the specification and the kit
trim-sizes: | $(INSTALLED)
	$(PYTHON) -m menos.sizing.trim

sizing-check: netlist | $(INSTALLED)
	$(PYTHON) -m menos.sizing.check

netlist: cells/ota.spice cells/ota_lg.spice cells/comparator.spice cells/cap_array_hg.spice cells/cap_array_lg.spice \
  cells/modulator_hg.spice cells/modulator_lg.spice cells/channel.spice

cells/ota.spice: $(SIZES) menos/templates/ota.spice.j2 menos/netlist.py menos/sizes.py | $(INSTALLED)
	$(PYTHON) -m menos netlist --cell ota

cells/ota_lg.spice: $(LG_SIZES) menos/templates/ota.spice.j2 menos/netlist.py menos/sizes.py | $(INSTALLED)
	$(PYTHON) -m menos netlist --cell ota_lg

cells/comparator.spice: $(COMPARATOR_SIZES) menos/templates/comparator.spice.j2 menos/netlist.py menos/sizes.py | $(INSTALLED)
	$(PYTHON) -m menos netlist --cell comparator

cells/cap_array_%.spice: cells/channel_sizes.toml specs/channel.toml menos/templates/cap_array.spice.j2 menos/netlist.py menos/spec.py | $(INSTALLED)
	$(PYTHON) -m menos netlist --cell cap_array_$*

cells/modulator_%.spice: cells/channel_sizes.toml specs/channel.toml menos/templates/modulator.spice.j2 menos/netlist.py menos/sizes.py menos/spec.py | $(INSTALLED)
	$(PYTHON) -m menos netlist --cell modulator_$*

# The channel counts the transistors of the OTA and comparator netlists it instantiates
cells/channel.spice: $(CHANNEL_SIZES) cells/ota.spice cells/ota_lg.spice cells/comparator.spice menos/templates/channel.spice.j2 menos/templates/modulator.spice.j2 menos/templates/cap_array.spice.j2 menos/templates/ota.spice.j2 menos/netlist.py menos/sizes.py menos/spec.py | $(INSTALLED)
	$(PYTHON) -m menos netlist --cell channel

# A few pixels through the schematic channel at tt, held to the cycle model (the INV fault's test)
logic-check: | $(INSTALLED)
	$(PYTHON) -m menos.logic_check

# The trim search of the conversion bench on the schematic channel at tt, and the checks of the bank
trim-check: | $(INSTALLED)
	$(PYTHON) -m menos.trim_check

# The settle bench at the integrator_settling row's corners, held to its limit (the tail fault's test)
settle-check: | $(INSTALLED)
	$(PYTHON) -m menos.settle --check

# Nodes without a DC path at t = 0, in every state that a bench's analyses start from
dc-paths: | $(INSTALLED)
	$(PYTHON) -m menos dcpath

ARRAYS := build/gds/cap_array_hg.gds build/gds/cap_array_lg.gds
MODULATORS := build/gds/modulator_hg.gds build/gds/modulator_lg.gds
DRAWN := build/gds/ota.gds build/gds/ota_lg.gds build/gds/comparator.gds $(ARRAYS) $(MODULATORS)

layout: $(DRAWN)

build/gds/ota.gds: $(SIZES) menos/layout/ota.py menos/layout/pcells.py menos/sizes.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.ota

build/gds/ota_lg.gds: $(LG_SIZES) menos/layout/ota.py menos/layout/pcells.py menos/sizes.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.ota --cell ota_lg --sizes $(LG_SIZES) --out $@

build/gds/comparator.gds: $(COMPARATOR_SIZES) menos/layout/comparator.py menos/layout/ota.py menos/layout/pcells.py menos/sizes.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.comparator

build/gds/cap_array_%.gds: cells/channel_sizes.toml specs/channel.toml menos/layout/cap_array.py menos/layout/pcells.py menos/netlist.py menos/spec.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.cap_array --cell $*

# Each modulator builds its array, OTA and comparator through their generators and places them
build/gds/modulator_%.gds: cells/channel_sizes.toml $(SIZES) cells/ota_lg_sizes.toml $(COMPARATOR_SIZES) specs/channel.toml \
  menos/layout/modulator.py menos/layout/cap_array.py menos/layout/ota.py menos/layout/comparator.py menos/layout/pcells.py \
  menos/netlist.py menos/sizes.py menos/spec.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.modulator --cell $*

# The committed pictures in doc/pictures, drawn by KLayout's LayoutView from the built arrays
layout-pictures: $(ARRAYS)
	$(PYTHON_EXE) -m menos.layout.pictures build/gds/cap_array_hg.gds doc/pictures/cap_array_hg.png
	$(PYTHON_EXE) -m menos.layout.pictures build/gds/cap_array_lg.gds doc/pictures/cap_array_lg.png

# Common centroid, gradient and dummy ring of both capacitor arrays, each against its netlist
centroid-check: $(ARRAYS)
	status=0; for cell in cap_array_hg cap_array_lg; do \
	  $(PYTHON_EXE) -m menos.layout.centroid --gds build/gds/$$cell.gds --netlist cells/$$cell.spice || status=1; \
	done; exit $$status

# Extracted MIM capacitance of each array group against its drawn area and perimeter, and the wiring on top and sum
cap-check: $(ARRAYS) cells/cap_array_hg.spice cells/cap_array_lg.spice
	signoff extract signoff/channel.toml cap_array_hg cap_array_lg
	status=0; for cell in cap_array_hg cap_array_lg; do \
	  $(PYTHON_EXE) -m menos.layout.capcheck --extracted build/extracted/$$cell.spice --gds build/gds/$$cell.gds \
	    --netlist cells/$$cell.spice || status=1; \
	done; exit $$status

cell_of = $(basename $(notdir $(1)))

# The guard ring rule on every drawn cell, each with its schematic where cells/ has one
guard-rings: layout
	$(PYTHON_EXE) rules/guard_rings.py --table rules/guard_rings.toml \
	  $(foreach gds,$(DRAWN),$(addprefix --library ,$(wildcard cells/$(call cell_of,$(gds)).spice))) \
	  $(foreach gds,$(DRAWN),$(call cell_of,$(gds))=$(gds)$(addprefix :,$(wildcard cells/$(call cell_of,$(gds)).spice)))

# The kit's latch-up rules on every drawn cell with transistors, for each part of a diffusion
latchup: layout
	$(PYTHON_EXE) rules/latchup.py $(foreach gds,$(filter-out $(ARRAYS),$(DRAWN)),$(call cell_of,$(gds))=$(gds))

# Regenerating the vectors rewrites the committed file, so it is not part of the main job
vectors: | $(INSTALLED)
	$(PYTHON) -m menos.modulator.vectors --out $(VECTORS)

rtl-check:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -o $(RTL_BUILD)/channel_logic.vvp $(RTL)/channel_logic_tb.v $(RTL)/channel_logic.v
	vvp -n $(RTL_BUILD)/channel_logic.vvp +vectors=$(VECTORS)

test: | $(TEST_INSTALLED)
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadscope

signoff: all
	signoff run signoff/channel.toml

clean:
	rm -rf build
