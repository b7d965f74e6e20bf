# MENOS main job: netlists and layouts from the committed sizes file
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIZES := cells/ota_sizes.toml
COMPARATOR_SIZES := cells/comparator_sizes.toml

.PHONY: all sizes sizing-check netlist layout test signoff clean

all: netlist layout

# Resizing rewrites the committed sizes files, so it is not part of the main job
sizes:
	$(PYTHON) -m menos sizes

sizing-check: netlist
	$(PYTHON) -m menos.sizing.check

netlist: cells/ota.spice cells/comparator.spice

cells/ota.spice: $(SIZES) menos/templates/ota.spice.j2 menos/netlist.py menos/sizes.py
	$(PYTHON) -m menos netlist --cell ota

cells/comparator.spice: $(COMPARATOR_SIZES) menos/templates/comparator.spice.j2 menos/netlist.py menos/sizes.py
	$(PYTHON) -m menos netlist --cell comparator

layout: build/gds/ota.gds build/gds/comparator.gds

build/gds/ota.gds: $(SIZES) menos/layout/ota.py menos/layout/pcells.py menos/sizes.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.ota

build/gds/comparator.gds: $(COMPARATOR_SIZES) menos/layout/comparator.py menos/layout/ota.py menos/layout/pcells.py menos/sizes.py
	mkdir -p build/gds
	$(PYTHON_EXE) -m menos.layout.comparator

test:
	$(PYTHON) -m pip install -q -e ".[test]"
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/channel.toml

clean:
	rm -rf build
