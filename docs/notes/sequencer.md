# Sequencer: design notes

## DESIGN

| item | value | reason |
|---|---|---|
| state | 3 bits, Gray: RESET 000, P1 001, P2 011, P3 111, P4a 110, P4 100, P0 101, illegal 010 -> RESET | every legal step flips one bit, and every output is a unate function of the state (the only such code of the seven phases), so no output can glitch on an edge |
| outputs | bias_on = !(s == 100), p1 = (s == 001), p2 = s[2], guard = held = s[2] & !(s[1] & s[0]) | one gate each (p2 is the flip-flop itself); held has its own buffer |
| counter | one 11-bit binary counter, cleared on every phase change | P1 ends at count 4, P4 at count 1199 or on a request |
| refresh | catch flip-flop clocked by refresh (D high), cleared by rst_n and by wake_q; two flip-flops on the clock | wake_q is registered: high exactly while the state is P0 |
| flip-flops | 19 sg13g2_dfrbpq_1 (3 state, 11 count, wake_q, ready, catch, 2 synchroniser) | limit 20 |
| clock | sg13g2_buf_1 then sg13g2_buf_2 on clk | the timer's clock edge is about 1 us; see F3 |
| netlist | 79 cells, 968 transistors (the 19 flip-flops are 608 of them) | build/sequencer.spice |

The proposal's P3 = 010 makes p2 = s0 ? s2 : s1, which is binate in s0: the mux that ABC maps it
to may glitch low on P4a -> P4, when the bias loop switches off. The code above has none.

A refresh edge during P0 is cleared with the wake phase it falls in: the programming that follows
(P1) serves it. A pulse during P1..P4a is kept and ends the next P4 after one cycle.

## RTL CHECK (Icarus, benches/blocks/sequencer_tb.sv)

4944 edges, 0 failures: power-up forced into P4 then reset, first programming and 1200-cycle
hold, timeout wake, short pulse (1 ns) in P4, pulse in P1 that waits, refresh held high (one
refresh, then a full hold), pulse in P0 (merged), reset in P1, illegal state, pulse during
reset. A Gray monitor checks one state bit at most per edge. The synthesised netlist passes the
same bench with the kit's Verilog models, except the forced-illegal-state step, which forces a
net that the netlist drives.

## TRANSISTOR LEVEL (schematic, kit cell SPICE)

Benches in benches/blocks, run by `make -j3 -f mk/sequencer.mk sequencer-spice` (logs in
build/sequencer/runs). Clock: 1 us edges through 10 kOhm; outputs loaded with 5 fF; gear,
abstol 1e-15, chgtol 1e-16, reltol 1e-5 where there are edges (F4), 1e-4 in the leakage runs.

Function (sequencer_logic.sp: reset, 13 edges at 100 ms, RESET -> P1 x5 -> P2 -> P3 -> P4a ->
P4, a 100 us refresh pulse in P4, two synchroniser cycles, P0, P1; levels sampled 75 ms after
each edge, within 10 % of the rails; glitch = worst excursion of an output that keeps its level
across an edge, in the 5 ms after it):

| run (schematic, kit cell SPICE, swigate = 0) | VDDL | failures | glitch | CPU |
|---|---|---|---|---|
| logic, tt 27 C | 0.50 V | 0 | 2.7 % | 429 s (wall) |
| logic, slow_cold (ss 0 C) | 0.45 V | 0 | 2.5 % | - |
| logic, slow_cold | 0.40 V | 0 | 2.6 % | - |
| logic, slow_cold | 0.35 V | 0 | 2.8 % | - |
| logic, slow_cold | 0.30 V | 0 | 3.3 % | 376 s |
| logic, slow_cold | 0.25 V | 0 | 4.1 % | 317 s |
| logic, slow_cold | 0.20 V | 6 (the refresh of 100 us is not taken: P4 stays) | - | 229 s |

Lowest VDDL at slow_cold with the 1 us clock edge: 0.25 V (0.20 V fails). The VDDL floor of
the macro is the level shifters' (R7), not the sequencer's. fast_hot was not run through the
logic bench: at 0.75 V (reltol 1e-4) it took 3 us steps between edges and had not passed 25 ms
after 12 minutes; the leakage table covers it.

The glitch column is capacitive kick from the edge, not a logic glitch: the decoded outputs are
one gate from the state flip-flops and the code is unate (DESIGN).

Refresh pulse (sequencer_pulse.sp, slow_cold, VDDL 0.45 V, 1 ns edges, clock low): 100 ns is
caught, 50 ns is not; the RTL states 100 ns.

Hold current (sequencer_leak.sp): VDDL current in P4, averaged over 60 to 100 ms of a run with
no edge, clock held low, after the operating point found from the node voltages of a P4 state
(sequencer_state.sp). The current is flat: 20 to 60 ms and 60 to 100 ms agree to the printed
digits, and the state is still P4 at the end. Power is the
current times the corner's VDD (1.2 V tt, 1.32 V fast_hot, 1.0 V slow_cold), since VDDL is a
follower from VDD.

| run: leak (schematic, kit cell SPICE, kit models) | VDDL 0.45 V | 0.50 V | 0.60 V | 0.70 V |
|---|---|---|---|---|
| tt, 27 C: I(VDDL) | 3.89 nA | 4.14 nA | 4.7 nA | 5.38 nA |
| tt, 27 C: I x VDD (1.2 V) | 4.67 nW | 4.96 nW | 5.64 nW | 6.46 nW |
| fast_hot (ff, 70 C): I(VDDL) | 200 nA | 209 nA | 228 nA | 249 nA |
| fast_hot (ff, 70 C): I x VDD (1.32 V) | 264 nW | 276 nW | 302 nW | 328 nW |
| slow_cold (ss, 0 C): I(VDDL) | 0.0618 nA | 0.0743 nA | 0.119 nA | 0.191 nA |
| slow_cold (ss, 0 C): I x VDD (1.0 V) | 0.0618 nW | 0.0743 nW | 0.119 nW | 0.191 nW |

Clock high instead of low: tt 0.45 V 3.81 nA (3.89 low), tt 0.50 V 4.05 nA (4.14 low). The clock
and reset pins draw 0.2 and 1.7 to 2.7 pA more from their drivers.

Against the budget (2.0 nW at tt, 27 C, 1.2 V, that is 1.67 nA): 3.89 nA at VDDL 0.45 V is
4.7 nW, 2.3 times over, and VDDL higher only adds. The Liberty split at 1.2 V is 59 % flip-flops,
41 % logic. What is within the block's reach: an 11-bit LFSR in place of the binary counter
(same 19 flip-flops) synthesises to 844 transistors against 968, about 15 % less leakage; the
rest needs fewer flip-flops than the function allows (the counter alone is 11), a lower VDDL
(the sequencer works down to 0.25 V at slow_cold; the level shifters set the floor) or a new
split of the hold budget.

CPU: about 5 ms a Newton iteration for this netlist alone (slow_cold 0.30 V logic run: 27529
time points, 71231 iterations, 376 s for 1.33 s and 13 edges). A quiet leakage run of 100 ms
takes 10 to 15 s. The whole-macro transient carries this cost at every iteration.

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
