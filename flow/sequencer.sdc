# Timing constraints of the sequencer (times in ns, loads in pF).
#
# clk is the timer's own output. Its period is T(k) = Tc (0.70 + 0.60 k/31) with Tc about 100 ms:
# the shortest the application has is trim code 0 at the fast corner, 0.70 x 82 ms = 57 ms
# (untrimmed fast_hot period 82 ms). 50 ms lies below it, so every setup check here holds for
# every trim code and corner. All flip-flops take the rising edge.
set clk_period 50e6
create_clock -name clk -period $clk_period [get_ports clk]

# refresh clocks the request catch (D high) itself: a pulse of 100 ns or more, asynchronous to clk.
# The catch is read through one synchroniser stage on clk a full clock period later.
create_clock -name refresh -period 200 -waveform {0 100} [get_ports refresh]

# rst_n comes from the POR and EN through a level shifter, asynchronous to clk. Its release may
# fall on a clock edge: in RESET every flip-flop's next value equals its reset value except
# state[0] (RESET -> P1 flips one bit), so a release on an edge gives RESET or P1 one cycle late,
# both legal. A virtual clock of its own makes it asynchronous to the others.
create_clock -name por -period $clk_period
set_input_delay 0 -clock por [get_ports rst_n]

set_clock_groups -asynchronous -group {clk} -group {refresh} -group {por}

# The clock edge from the latch is about 1 us; Liberty's tables end at 2.5 ns, so the ports are
# given the tables' last slew (the clock buffer u_clk_buf sharpens the real edge for every
# flip-flop; its hazard with the slow edge is in the transistor-level runs).
set_input_transition 2.5 [get_ports {clk refresh rst_n}]

# Outputs drive level shifters and analog switches (about 5 fF each). The analog phases last a
# clock period; each output must settle within 1 ms of the edge (2% of the shortest period).
set_load 0.005 [all_outputs]
set_output_delay -max [expr {$clk_period - 1e6}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# On-chip variation: 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the tree is built: clocks propagated through it
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks {clk refresh}]
}
