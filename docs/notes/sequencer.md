# Sequencer: design notes

## DESIGN

| item | value | reason |
|---|---|---|
| state | 3 bits, Gray: RESET 000, P1 001, P2 011, P3 111, P4a 110, P4 100, P0 101, illegal 010 -> RESET | every legal step flips one bit, and every output is a unate function of the state (the only such code of the seven phases), so no output can glitch on an edge |
| outputs | bias_on = !(s == 100), p1 = (s == 001), guard = s[2] & !(s[1] & s[0]) | one gate each; guard is also the ramp's held select, so p2 and held are gone (nothing in the macro used p2; held equalled guard) |
| counter | 11-bit LFSR (taps 11, 4, 2, 1, XNOR feedback, from all zeros), cleared asynchronously by the phase decode `counting` = P1 or P4 | P1 ends when bit 3 is first set (step 4), P4 at step 1199, the first pattern with every bit of HOLD_MASK set; the lock-up pattern (all ones) also matches, so an upset counter still ends the hold. The state never changes inside P1 or P4, so the clear cannot glitch during a count |
| refresh | catch flip-flop clocked by refresh (D high), cleared by rst_n and while the state is P0 (decoded); one synchroniser flip-flop on the clock | the request is used a full clock period (100 ms) after it is sampled, so one stage leaves the resolution time of the 10 Hz clock to spare |
| ready | set once state[2] is set (P3), so READY rises with P4a | no decode of its own |
| flip-flops | 17 sg13g2_dfrbpq_1 (3 state, 11 count, ready, catch, 1 synchroniser) | was 19: wake_q and the second synchroniser stage are gone |
| cells | only the smallest inverting kit cells (synth/sequencer.ys: no and, or, mux, inverted-input, _2 or larger cells) | at VDDL each of those leaks about as much as the two simple cells it replaces (sequencer_cells.sp) |
| clock | one sg13g2_buf_1 on clk | was buf_1 then buf_2 (F3); one cell less in hold. The transistor-level logic runs below, with the timer's 1 us clock edge, pass with it |
| netlist | 47 cells (build/sequencer.spice, from `make build/sequencer.spice`) | |

The proposal's P3 = 010 makes p2 = s0 ? s2 : s1, which is binate in s0: the mux that ABC maps it
to may glitch low on P4a -> P4, when the bias loop switches off. The code above has none.

A refresh edge during P0 is cleared with the wake phase it falls in: the programming that follows
(P1) serves it. A pulse during P1..P4a is kept and ends the next P4 after one cycle.

## RTL CHECK (Icarus, benches/blocks/sequencer_tb.sv)

8105 edges, 0 failures (`make sequencer-tb`): power-up forced into P4 then reset, first programming and 1200-cycle
hold, timeout wake, short pulse (1 ns) in P4, pulse in P1 that waits, refresh held high (one
refresh, then a full hold), pulse in P0 (merged), reset in P1, illegal state, pulse during
reset. A Gray monitor checks one state bit at most per edge. The synthesised netlist
(build/sequencer.v) with the kit's Verilog models (sg13g2_stdcell.v, sg13g2_udp.v) in Icarus passes
the same bench through its first 6865 edges; the steps after that force the state register into
the illegal code and the counter into lock-up, nets that the netlist drives, and fail there (29
failures from edge 6866), as forcing a driven net in a gate netlist does.

## TRANSISTOR LEVEL (schematic, kit cell SPICE)

Benches in benches/blocks, run by `make -j3 -f mk/sequencer.mk sequencer-spice` (logs in
build/sequencer/runs). Clock: 1 us edges through 10 kOhm; outputs loaded with 5 fF; gear,
abstol 1e-15, chgtol 1e-16, reltol 1e-5 where there are edges (F4), 1e-4 in the leakage runs.

Function (sequencer_logic.sp: reset, 13 edges at 100 ms, RESET -> P1 x5 -> P2 -> P3 -> P4a ->
P4, a 100 us refresh pulse in P4, one synchroniser cycle, P0, P1; levels sampled 75 ms after
each edge, within 10 % of the rails; glitch = worst excursion of an output that keeps its level
across an edge, in the 5 ms after it). VDDL is the regulator's at each corner (docs/notes/vddl.md).

| run (schematic, kit cell SPICE, swigate = 0) | VDDL | failures | glitch | analysis time |
|---|---|---|---|---|
| logic-tt-0.53 (tt, 27 C) | 0.53 V | 0 | 2.4 % | 317 s |
| logic-slow_cold-0.45 (ss, 0 C) | 0.45 V | 0 | 1.6 % | 322 s |

Run names are the logs of `make -j2 -f mk/sequencer.mk sequencer-spice`. fast_hot was not run
through the logic bench (at 0.75 V on the earlier netlist it took 3 us steps between edges and
had not passed 25 ms after 12 minutes); the leakage table covers it. The earlier netlist (19
flip-flops) also passed at slow_cold down to VDDL 0.25 V and failed at 0.20 V (refresh not
taken); that sweep was not repeated.

The glitch column is capacitive kick from the edge, not a logic glitch: the decoded outputs are
one gate from the state flip-flops and the code is unate (DESIGN).

Refresh pulse (pulse-slow_cold-0.45: sequencer_pulse.sp, ss 0 C, VDDL 0.45 V, 1 ns edges, clock
low): 1 us down to 50 ns are caught, 20 ns and shorter are not; the RTL states 100 ns.

Hold current (sequencer_leak.sp): VDDL current in P4, averaged over 60 to 100 ms of a run with
no edge, clock held low (lo) or high (hi), after the operating point found from the node
voltages of a P4 state reached after 18 hold edges (sequencer_state.sp, a typical counter
state). Power is the current times the corner's VDD (1.2 V tt, 1.32 V fast_hot, 1.0 V
slow_cold), since VDDL is a follower from VDD.

| run: leak-CORNER-VDDL-lo/hi-18 (schematic, kit cell SPICE, kit models) | clock low | clock high | x VDD, clock low |
|---|---|---|---|
| tt, 27 C, VDDL 0.53 V | 3.29 nA | 3.18 nA | 3.95 nW |
| slow_cold (ss, 0 C), VDDL 0.45 V | 0.0427 nA | 0.0418 nA | 0.043 nW |
| fast_hot (ff, 70 C), VDDL 0.59 V | 177 nA | 172 nA | 234 nW |

The earlier netlist (19 flip-flops, two clock buffers, every kit cell allowed) drew 3.89 nA at
0.45 V and 4.7 nA at 0.60 V at tt (4.7 and 5.6 nW). Against the architecture's share of 2.0 nW
(1.67 nA at 1.2 V) the present 3.29 nA is still twice over; the hold power row judges the whole
macro (`whole.power_nw`). 17 flip-flops is the least the function allows with an 11-bit count,
three state bits, the request catch, its synchroniser and READY.

CPU: about 5 ms a Newton iteration for the earlier netlist alone; a logic run of 13 edges takes
about 320 s. The whole-macro transient carries this cost at every iteration, which is why the long
benches co-simulate the logic (docs/notes/simulation.md).

## DESIGN FAILURES

F1. Kit lv gate current stops the transient. Every transient of the synthesised netlist (and of a
single dfrbpq_1 toggling through 10 kOhm) stopped at a random clock or reset edge with
'timestep too small', with abstol 1e-15 and also with the defaults, gear or trap. `set ngdebug`
shows the cause: node voltages become NaN. Cause: the PSP gate-current branch of the kit's lv
models (swigate = 1); with swigate = 0 in a copy of the model folder, 6 of 6 runs that failed
before finish. Options (chgtol 1e-16, maxord 1, tmax, pivtol, rshunt, KLU, a clock 1 mV inside
the rails, 200 fF on the clock) only moved the failing edge. Fix: logic, pulse and state runs use
the kit's models with swigate = 0 (build/sequencer/models_noig, made by mk/sequencer.mk); the
leakage runs use the kit's own models, with no edge, from an operating point found with the P4
node voltages of a swigate = 0 run as .nodeset (ngspice wrnodev). Those voltages taken exactly
(.ic, or .nodeset as written) put nodes exactly on a rail and gave NaN again at the first step;
scaled by 1 - 1e-6 plus 1 nV they converge directly. The whole-macro transient includes this netlist
and will meet the same NaN at its clock edges.

F2. chgtol at its default (1e-14) let steps through that ended in 'timestep too small' at edges
even with swigate = 0; chgtol = 1e-16, as the other blocks' benches use.

F3. Slow clock edge. At tt, VDDL 0.5 V, reltol 1e-4, with the clock straight from the 1 us edge
(10 kOhm source), the counter skipped counts (0010 -> 1000 at one edge). Each flip-flop's own
clock inverter then sees the 1 us ramp, so flip-flops clock as far apart as their thresholds
differ over the slope (10 mV of mismatch is 20 ns), against a 5 ns path from one counter bit to
the next bit's D. Fix: sg13g2_buf_1 then sg13g2_buf_2 on the clock, 5 ns edges at tt 0.5 V (one
sg13g2_buf_2 alone: 37 ns). F4 showed later that the skipped count may have been numerical too;
the buffers stay for the mismatch case, which the schematic runs do not model.

F4. Spurious latch flips at reltol 1e-4. At tt 0.5 V a counter flip-flop's master and slave
both flipped within one 15 ns step while its clock was low (clock input at 0.15 V, buffers not
yet switched): numerical, since the result moved with tstop (and so with the step sizes) and
trap did the same. The state runs at reltol 1e-4 left P4 (tt 0.6 and 0.7 V, fast_hot 0.45 V,
slow_cold 0.7 V); tt 0.7 V at 1e-5 reached it. reltol 1e-5 ran clean (0 failures) at tt and
slow_cold; the benches with edges use it.

F5. `let x = (a > b)` in an ngspice control block is a redirection, not a comparison: the
variable stays empty. Comparisons in `let` use gt and lt; `if (a > b)` works.
