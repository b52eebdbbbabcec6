# Review table

Each finding of the design review (doc/design_review.rst) with the test or run that shows it and
what that run gave. All runs are schematic simulations; none is of an extracted layout. Block runs
are `scripts/block.py BENCH --corner C [--vdd V]`; sequencer and VDDL-domain runs are the benches
named, with their figures in docs/notes/.

| # | test or run | result | status |
|---|---|---|---|
| R1 | `whole` ramps VDD in 1 ms with EN tied high through 10 kOhm, tt | reset, first programming and hold: READY at 0.813 s, first hold period 104.84 ms | shown at tt |
| R1 | whole.sp with its ramp set to 10 us and to 100 ms, tt, on the netlist before the last wire capacitances were added | READY at 0.812 s and 0.881 s; both runs then stopped at the first falling clock edge of hold (0.969 s and 1.038 s) with NaN node voltages | power-up shown with both ramps; the hold periods of these two runs are not measured |
| R1 | por_powerup.sp at tt, slow_cold and fast_hot, VDD ramps of 10 us and 100 ms with EN high, VDDL from vddl_reg | rst_n releases at VDDL 0.36 to 0.65 V in five of the six runs; at fast_hot with the 100 ms ramp rst_n rises to 559 mV while VDDL is below 0.25 V (docs/notes/vddl.md) | shown at block level but for fast_hot with the slow ramp, which is listed (por_release_fast_hot) |
| R2 | core_sequence.sp: A0's output (Mf's gate) against its floor (tail + 0.1 V) and ceiling (VDD - 0.1 V) | tt 1.0 V: 151 mV over the floor, 254 mV under the ceiling; tt 1.32 V: 208 and 302 mV; fast_hot: 214 and 208 mV | shown; the slow_cold block run stopped with 'timestep too small' at the guard edge (0.75 s), so its figure is not measured |
| R3 | core_sequence.sp, a refresh after a 0.2 s hold: bn2 - bn before P0 and after P4a | tt: -0.6 uV before P0, +40.6 uV after P4a (first programming from 0 V: +38.1 uV); fast_hot: +359 and +422 uV | shown at block level at tt and fast_hot; the whole-macro refresh (supply) is pending |
| R4 | the time of one whole-macro transient and of CI | `whole` at tt: 62.7 minutes of wall time for 1.3 s of transient (backward Euler, 1 ms maximum step), with seven other ngspice runs on the 8 cores; CI on a clean clone with an empty HOME: 82 minutes, ended SIGNOFF OPEN (the whole runs at tt, slow_cold and fast_hot side by side; fast_hot is the longest) | budget of 3 minutes a run missed; trim, trimmed and supply (2.4 to 2.6 s each) do not fit CI and are pending |
| R5 | core_sequence.sp: bn2 - bn at the end of the first P1 (from 0 V) | tt +101 uV; slow_cold -7 uV (core_program.sp, trtol 1 run) | converges at both; the P2 step that follows at slow_cold (-259 uV) is finding S1 |
| R6 | core_sequence.sp: V(bn1) - V(bn2) in hold | tt +112 uV; fast_hot +506 uV | the switch leak is not visible; the guard's systematic offset at fast_hot is |
| R7 | level_up_floor.sp: lowest VDDL that still flips within 50 us | slow_cold 0.30 V, fast_hot 0.16 V, ss at 1.32 V 0.34 V, against VDDL 0.50 to 0.66 V and a POR release of 0.34 to 0.46 V | shown |
| R8 | `trim` at every corner and under mismatch | not measured | pending |
| R9 | resistor_unit.sp: the trim string's unit at 0, 27 and 70 C | typ: 98.04, 98.02, 98.13 kOhm (R(16) = 5.097 MOhm at 27 C); wcs +0.04 %, bcs +0.21 % from 27 to 70 C | shown; `trimmed` is pending |
| R10 | core_sequence.sp at 1.0, 1.2 and 1.32 V, tt: A0's offset (n1 - t7) and A1's (bn2 - bn at the end of P1) | A0: 1.196, 1.349, 1.449 mV (0.25 mV change); A1: +64, +101, +122 uV (0.06 mV change) | within the changes budgeted (0.3 and 0.1 mV) |
| R11 | sequencer_leak.sp: VDDL current of the synthesised sequencer in P4, no edges | tt: 3.89 nA at 0.45 V, 4.7 nA at 0.6 V (5.6 nW at 1.2 V) | budget of 2.0 nW missed; hold_power pending |
| R12 | the model's drift from the leakage run at each corner | not built | pending; core_sequence shows bn2 moving 39 uV in 0.2 s of hold at tt and 63 uV at fast_hot, part of it the solver's own floor |
| S1 | core_sequence.sp: bn2 - bn at the end of P1, after P2, after P4a | tt: +101, +55, +38 uV; slow_cold (core_program.sp): -7, -259, -293 uV | open: the step at slow_cold is ten times the 0.03 mV budget; the case is the project's rows program_residue and refresh_residue (bench `program`), pending |
| S2 | a bench that raises EN after power-up | not built | the reset path is in the cells (POR takes EN; rst_n clamps C1, resets the latch and the level shifters); the bench is pending |
| S3 | sequencer_tb.sv (Icarus): short pulse in P4, pulse in P1, held-high request, pulse in P0; sequencer_pulse.sp at slow_cold, VDDL 0.45 V | 4944 edges, 0 failures; a 100 ns pulse is caught, 50 ns is not | fixed |
| S4 | the model's leakage run with the guard's 3-sigma offset forced both ways | not built | pending (the rule is in the model's entry of signoff/pending) |
| S5 | core_sequence.sp at tt with the kit's mismatch libraries, seeds 1 to 4 (`scripts/block.py core_sequence.sp --seed N`): bn2 - bn at the end of P1 | +314, +480, +49, -373 uV (A1's offset alone; standard deviation of the four about 0.37 mV, so near 1.1 mV at 3 sigma); M0 against M1H is not measured | open: A1 alone takes most of the 1.3 mV budget; the mismatch bench of A1 with the mirror is pending (offset_mismatch) |
