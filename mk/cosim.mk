# SEQUENCER FOR CO-SIMULATION: the synthesised netlist, flattened onto the kit Liberty's cell
# functions (Icarus cannot read the kit's Verilog timing checks), inside the d_cosim wrapper

COSIM_DIR := build/cosim

$(COSIM_DIR)/sequencer_flat.v: build/sequencer.v
	mkdir -p $(COSIM_DIR)
	TMPDIR=/tmp yosys -q -l $(COSIM_DIR)/yosys.log -p "read_liberty -ignore_miss_func $(SEQ_LIB); \
		read_verilog build/sequencer.v; hierarchy -check -top sequencer; flatten; opt_clean; \
		write_verilog -noattr $@"

$(COSIM_DIR)/sequencer.vvp: benches/cosim/sequencer_cosim.v $(COSIM_DIR)/sequencer_flat.v
	iverilog -g2012 -o $@ -s sequencer_cosim $^
