# SEQUENCER: RTL to kit cells to SPICE, and its RTL bench

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SEQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

build/sequencer.v: rtl/sequencer.sv synth/sequencer.ys
	mkdir -p build/sequencer
	ln -sf $(SEQ_LIB) build/sequencer/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -s synth/sequencer.ys

build/sequencer.spice: rtl/sequencer.sv synth/sequencer.ys scripts/netlist_to_spice.py build/sequencer.v
	$(PYTHON) scripts/netlist_to_spice.py build/sequencer.v --cells $(SEQ_CELLS) -o $@

.PHONY: sequencer-tb
sequencer-tb: benches/blocks/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p build/sequencer
	iverilog -g2012 -o build/sequencer/tb.vvp benches/blocks/sequencer_tb.sv rtl/sequencer.sv
	vvp -n build/sequencer/tb.vvp | tee build/sequencer/tb.log
	grep -q "failures = 0$$" build/sequencer/tb.log

# TRANSISTOR-LEVEL RUNS (kit cell SPICE): make -j3 -f mk/sequencer.mk sequencer-spice
# build/sequencer/runs/NAME.log, NAME = BENCH-CORNER-VDDL[-CLOCK-EDGES], runs benches/blocks/sequencer_BENCH.sp;
# EDGES: clock edges spent in P4 before the leakage is taken (0, or 18 for a typical counter state)
# logic, pulse and state run on the kit's models with swigate=0 (models_noig), leak on the kit's own
SEQ_RUNS := build/sequencer/runs
SEQ_NOIG := build/sequencer/models_noig
# VDDL as the regulator sets it from tap 3 (3/8 VDD plus its offset, vddl_reg_load.sp): 0.53 V at tt,
# 0.45 V at slow_cold, 0.59 V at fast_hot
SEQ_LOGS := $(SEQ_RUNS)/logic-tt-0.53.log $(SEQ_RUNS)/logic-slow_cold-0.45.log \
	$(SEQ_RUNS)/pulse-slow_cold-0.45.log \
	$(foreach r,tt-0.53 slow_cold-0.45 fast_hot-0.59,$(foreach c,lo hi,$(SEQ_RUNS)/leak-$(r)-$(c)-18.log))

$(SEQ_RUNS)/init/.spiceinit:
	$(PYTHON) -c 'from model.ngspice import spiceinit; spiceinit("$(SEQ_RUNS)/init")'

$(SEQ_NOIG)/.done:
	rm -rf $(SEQ_NOIG) && cp -r $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(SEQ_NOIG)
	sed -i 's/swigate       =  1.0/swigate       =  0.0/' $(SEQ_NOIG)/sg13g2_moslv_parm.lib
	grep -q 'swigate       =  0.0' $(SEQ_NOIG)/sg13g2_moslv_parm.lib && touch $@

# header: corner (1), vddl (2), models folder (3), into file (4)
seq_header = $(PYTHON) -c 'import sys; from model.ngspice import corner_header; print(corner_header(sys.argv[1]))' $(1) \
	| sed 's|$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models|$(3)|' > $(4); echo ".param vddl=$(2)" >> $(4)
seq_check = if grep -q "FAIL\|logic_fail = [1-9]\|too small\|^Error" $(1).tmp; then grep "FAIL\|logic_fail\|too small\|^Error" $(1).tmp; exit 1; fi; mv $(1).tmp $(1)

# one pattern each: a rule with two pattern targets would make both from one recipe
seq_edges = name=$(notdir $(basename $@)); set -- $$(echo $$name | tr - ' '); \
	$(call seq_header,$$2,$$3,$(CURDIR)/$(SEQ_NOIG),$(SEQ_RUNS)/$$name.hdr); \
	SPICE_USERINIT_DIR=$(SEQ_RUNS)/init ngspice -b $(SEQ_RUNS)/$$name.hdr benches/blocks/sequencer_$$1.sp > $@.tmp 2>&1; \
	$(call seq_check,$@)

$(SEQ_RUNS)/logic-%.log: benches/blocks/sequencer_logic.sp build/sequencer.spice $(SEQ_RUNS)/init/.spiceinit $(SEQ_NOIG)/.done
	$(seq_edges)

$(SEQ_RUNS)/pulse-%.log: benches/blocks/sequencer_pulse.sp build/sequencer.spice $(SEQ_RUNS)/init/.spiceinit $(SEQ_NOIG)/.done
	$(seq_edges)

$(SEQ_RUNS)/state-%/p4_lo.ic: benches/blocks/sequencer_state.sp build/sequencer.spice $(SEQ_RUNS)/init/.spiceinit $(SEQ_NOIG)/.done
	dir=$(dir $@); set -- $$(echo $* | tr - ' '); mkdir -p $$dir; \
	$(call seq_header,$$1,$$2,$(CURDIR)/$(SEQ_NOIG),$$dir/run.hdr); echo ".param p4edges=$$3" >> $$dir/run.hdr; \
	cd $$dir && SPICE_USERINIT_DIR=$(CURDIR)/$(SEQ_RUNS)/init ngspice -b run.hdr $(CURDIR)/benches/blocks/sequencer_state.sp > run.log.tmp 2>&1; \
	$(call seq_check,run.log)

.SECONDEXPANSION:
$(SEQ_RUNS)/leak-%.log: benches/blocks/sequencer_leak.sp $(SEQ_RUNS)/init/.spiceinit \
		$(SEQ_RUNS)/state-$$(word 1,$$(subst -, ,$$*))-$$(word 2,$$(subst -, ,$$*))-$$(word 4,$$(subst -, ,$$*))/p4_lo.ic
	name=$(notdir $(basename $@)); set -- $$(echo $$name | tr - ' '); state=$(SEQ_RUNS)/state-$$2-$$3-$$5; \
	$(call seq_header,$$2,$$3,$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models,$(SEQ_RUNS)/$$name.hdr); \
	if [ $$4 = hi ]; then echo ".param clkv=$$3" >> $(SEQ_RUNS)/$$name.hdr; else echo ".param clkv=0" >> $(SEQ_RUNS)/$$name.hdr; fi; \
	awk '/^\.ic/{printf ".nodeset %s = %.9g\n", $$2, $$4 * 0.999999 + 1e-9}' $$state/p4_$$4.ic >> $(SEQ_RUNS)/$$name.hdr; \
	SPICE_USERINIT_DIR=$(SEQ_RUNS)/init ngspice -b $(SEQ_RUNS)/$$name.hdr benches/blocks/sequencer_leak.sp > $@.tmp 2>&1; \
	$(call seq_check,$@)

.PHONY: sequencer-spice
sequencer-spice: $(SEQ_LOGS)
	grep -H "logic_fail\|glitch_pct\|min_pulse_s\|ileak_na\|settle_pct" $(SEQ_LOGS)
