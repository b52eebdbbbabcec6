# HOLD CORE LAYOUT: the GDS drawn from the hold core's cells, and the picture in the docs
#   make hold-core-layout   build/layout/hold_core.gds and build/layout/hold_core_lvs.spice (the
#                           schematic without its XCW_ wire estimates, which LVS compares with)
#   make hold-core-png      docs/hold_core_layout.png
# Needs python3 with gdstk (pip install gdstk==1.0.2), KLayout on PATH and the kit under
# $(PDK_ROOT); signoff/hold_core.toml reads both built files.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
HOLD_LAYOUT := build/layout
HOLD_CELLS := cells/hold_core.spice cells/hold_mirror.spice cells/hold_node.spice cells/hold_amp.spice

.PHONY: hold-core-layout hold-core-png
hold-core-layout: $(HOLD_LAYOUT)/hold_core.gds

$(HOLD_LAYOUT)/hold_core.gds $(HOLD_LAYOUT)/hold_core_lvs.spice &: $(HOLD_CELLS) \
		scripts/layout/hold_core.py scripts/layout/pcells.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/layout/hold_core.py --netlist $(HOLD_CELLS) \
		--out $(HOLD_LAYOUT)

hold-core-png: docs/hold_core_layout.png

docs/hold_core_layout.png: $(HOLD_LAYOUT)/hold_core.gds scripts/layout/snapshot.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -rd gds=$< -rd png=$@ -rd width=900 -r scripts/layout/snapshot.py
