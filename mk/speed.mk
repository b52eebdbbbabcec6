# SIMULATION SPEED: CPU seconds per simulated second of the two whole-macro decks, the co-simulated
# one (benches/cosim/macro.sp, goal 100) and `whole` (benches/whole.sp, goal 500), each from power-up
# over 0.3 s at all three corners, two runs at a time; the slowest corner is judged. CPU time is the
# ngspice child's (scripts/speed.py); the lines are kept in build/speed/speed.log.

PYTHON ?= python3

.PHONY: speed
speed: build/sequencer.spice build/cosim/sequencer.vvp
	mkdir -p build/speed
	{ $(PYTHON) scripts/speed.py; echo $$? > build/speed/status; } | tee build/speed/speed.log; exit $$(cat build/speed/status)
