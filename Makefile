PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sleep_timer.toml

.PHONY: all tables test signoff check run pending records clean
all: build/sequencer.spice build/cosim/sequencer.vvp

include mk/sequencer.mk
include mk/cosim.mk

# SIZING TABLES (committed; remade by hand when the kit changes)
tables:
	$(PYTHON) scripts/tables.py --jobs 4

# UNIT TESTS OF THE PROJECT'S OWN MEASUREMENTS AND SCRIPTS
test: build/sequencer.spice
	$(PYTHON) -m pytest -q tests

# SIGN-OFF: every row of the configuration, whole
signoff: build/sequencer.spice
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# THE README'S TEST COMMAND: unit tests, then sign-off whole; the pending list is printed either way
check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# THE MACRO AT TYPICAL: period, READY time and hold power
run: build/sequencer.spice
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

clean:
	rm -rf build
