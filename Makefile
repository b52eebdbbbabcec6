PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sleep_timer.toml
LAYOUT_CONFIG := signoff/hold_core.toml

.PHONY: all tables test signoff check run pending records clean
all: build/sequencer.spice build/cosim/sequencer.vvp build/layout/hold_core.gds

include mk/sequencer.mk
include mk/cosim.mk
include mk/layout.mk
include mk/speed.mk

# SIZING TABLES (committed; remade by hand when the kit changes)
tables:
	$(PYTHON) scripts/tables.py --jobs 4

# UNIT TESTS OF THE PROJECT'S OWN MEASUREMENTS AND SCRIPTS
test: build/sequencer.spice
	$(PYTHON) -m pytest -q tests

# SIGN-OFF: every configuration, whole: the drawn hold core, then the macro
signoff: all
	$(SIGNOFF) run $(LAYOUT_CONFIG); $(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# THE README'S TEST COMMAND: unit tests, then sign-off of each configuration whole; the pending list
# is printed either way, and any failing configuration fails the target
check: test all
	status=0; \
	for config in $(LAYOUT_CONFIG) $(CONFIG); do $(SIGNOFF) run $$config || status=$$?; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# THE MACRO AT TYPICAL: period, READY time and hold power
run: build/sequencer.spice
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

clean:
	rm -rf build
