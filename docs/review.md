# Review table

One table for every finding of the reviews: the two design reviews of the plan (R1 to R12, then
S1 to S5, after the first circuits), the review of the first landing (L1 to L10) and the review of
its plan (P1 to P5). Each row names the test or run that shows the finding and what that run gave.
The findings themselves, with their failing cases, are in the reviews; the fixes are in
docs/design-notes.md and docs/notes/. Unless a row says otherwise every figure is from a schematic
simulation on the kit's models. Block runs are `python3 scripts/block.py BENCH --corner C
[--vdd V] [--param ...]`; "CI" means `signoff run signoff/sleep_timer.toml` in the README's test
command, whose figures are in build/signoff/sleep_timer/report.json of that run and simulate the
extracted hold core. A row that is not closed says so, and its item stands in signoff/pending.

| # | finding (short) | fix | test or run | result | status |
|---|---|---|---|---|---|
| R1 | no power-on reset: deadlock | POR holds the sequencer and the level shifters; illegal states decode to reset | `whole` (EN high) in CI; por_powerup.sp at three corners, 10 us and 100 ms ramps; sequencer_tb.sv forced into P4 | por_powerup: the sequencer is in its reset state at release in all six runs, release 70 to 251 mV above the shifters' floor; at fast_hot with the 100 ms ramp rst_n follows VDD to 558 mV while VDDL is under the floor (docs/notes/vddl.md); with typical transistors at 70 C it fails too (no bench run there). sequencer_tb: 0 failures | open at 70 C, 100 ms ramp, typical and fast transistors (por_release_fast_hot) |
| R2 | A0 cannot drive M0's gate | PMOS follower Mf, M0 a diode | core_sequence.sp: A0's output against its floor and ceiling (earlier hold core); stab_bias (its double injection run on a known loop by tests/test_loop_gain.py), bias_start in CI | earlier netlist: tt 1.0 V 151 mV over the floor and 254 mV under the ceiling, 1.32 V 208 and 302 mV, fast_hot 214 and 208 mV; not repeated on the resized hold core. Bias loop margin 49.3 / 51.8 / 47.4 degrees (signoff sim, extracted core; docs/notes/bias.md) | shown on the earlier netlist |
| R3 | bias loop switched under A1 | P0 wake and P4a guard phases | core_sequence.sp, refresh after a 0.2 s hold: bn2 - bn before P0 | tt -527.9 uV, slow_cold -789.5 uV, fast_hot -45.7 uV (docs/notes/hold.md): bn2 is not pulled by the switching; the level is the programming residue of S1 | shown; the residue is S1 |
| R4 | CI time | co-simulated long benches, faults on short benches, times recorded | docs/notes/simulation.md; the CI run | estimate 7.8 core-hours of simulation against 3 | open (ci_time) |
| R5 | programming cannot both converge and hold | Mc and Chold sized together, current-output A1, wide M0 units | core_program.sp at slow_cold, first programming from 0 V | bn2 within 1 mV of bn 0.28 s into P1, -179 uV at the end of P1, -2.2 uV over its last 100 ms | closed |
| R6 | equalising switch leaks into bn1 | two stacked hv switches | core_sequence.sp: bn1 - bn2 in hold | tt -6.7 uV, slow_cold -6.6 uV, fast_hot -32.6 uV | closed |
| R7 | level shifters cannot flip at VDDL's floor | current-limited shifter | level_up_floor.sp; crossings | floor 0.24 / 0.30 / 0.16 V (tt / slow_cold / fast_hot) and 0.34 V at ss 0 C 1.32 V, against VDDL 0.45 to 0.59 V; the POR asserts under the floor at slow_cold and at that crossing | open for the POR's assert level (por_assert_slow_cold) |
| R8 | trim residual budget | T(16) near 102 ms; other errors within 0.3%; the down element Md so that a refresh can lower bn2 | `trim` at every corner and its 10 mismatch samples in CI | CI run of commit 33a5cb4: tt +0.886%, slow_cold -1.031%, fast_hot -1.72% (-15.57% before Md, CI run of commit 09b2c38); 10 mismatch samples at tt -0.219% to +1.168% | open at fast_hot (trim_residual): the refresh's P2 residue and A0's code-dependent offset |
| R9 | trimmed period budget | rhigh share in every unit; comparator_lo's pair wells on VDD | resistor_unit.sp at 0, 27, 70 C; `trimmed` at 12 supply and temperature points in CI | unit 98.04 / 98.02 / 98.13 kOhm (typ); CI run of commit 33a5cb4: all twelve within -1.83% to +2.66% (the run of 09b2c38 had -20.1% and -13.6% at ss 0 C) | met |
| R10 | offsets as changes over supply | each offset budgeted as its change from 1.0 to 1.32 V | core_sequence.sp at 1.0, 1.2, 1.32 V (earlier netlist); crossings (stab_bias.sp at code 31) | earlier netlist, tt: A0 0.25 mV change, A1 0.06 mV; ff 70 C: A0 3.28 mV at 1.32 V and 4.19 mV at 1.0 V, a change of 0.91 mV against 0.3 mV | open at ff (a0_offset_change_crossing) |
| R11 | hold power shares | sequencer's VDDL current measured first | sequencer_leak.sp; hold_offset.sp (hold core's VDD current); `whole.power_nw` in CI | sequencer 3.29 nA at VDDL 0.53 V, tt (3.95 nW); hold core 322 pA (0.39 nW); `whole` at tt in the CI run of commit 09b2c38: 5.42 nW | met |
| R12 | droop budget missed the 240 s row | 5 aA per pF | hold_droop.sp at fast_hot and tt 70 C | with Mc's n-well junction (12 pA out of bn1 at 70 C, in the bench since it was found) and the down element Md: 18.1 mV in 240 s at fast_hot (budget 1.2 mV), 2.77 mV at tt 70 C; 3.08 and 0.41 mV before either; the model's rows are not built | open (drift_240s, mc_well_leak, model) |
| S1 | Mc's capacitance steps bn2 at P2 | none yet | core_sequence.sp at three corners | after P2: -419.7 / -670.2 / +15.6 uV (tt / slow_cold / fast_hot) against 30 uV; first programming and refresh agree within 12 uV | open (program_residue, refresh_residue) |
| S2 | EN released near a clock edge | EN enters the POR | en_release (model/enable.py) in CI at every corner | CI run of commit 09b2c38: READY 0.787 / 0.765 / 0.642 s after the release, first period 102.70 / 98.75 / 82.83 ms (tt / slow_cold / fast_hot); CI run of commit 33a5cb4: tt 0.786 s, 102.76 ms, fast_hot 0.640 s, 82.58 ms, slow_cold stopped by the bench's edge prediction, now mended (design notes) | open until the next CI run shows slow_cold |
| S3 | short REFRESH lost, long one repeats | catch flip-flop cleared in P0, synchroniser | sequencer_tb.sv; sequencer_pulse.sp at slow_cold, VDDL 0.45 V | 8105 edges, 0 failures; 50 ns caught, 20 ns not (100 ns stated) | closed |
| S4 | drift row blind to the guard's random offset | droop bench forces the 3-sigma offset both ways | hold_droop.sp | guard offset 0.72 mV at 3 sigma (hold_offset.sp, 30 seeds) forced both ways, worse kept: 8.86 mV in 120 s at fast_hot with the well junction and Md (1.54 mV before) | bench built; the model row is open |
| S5 | offset of A1 and the mirror unbudgeted | 1.3 mV at 3 sigma | hold_offset.sp, 30 seeds at tt | 1.01 mV at 3 sigma (A1 0.83 mV, mirror 0.54 mV) | met on the schematic; not a signoff row (offset_mismatch) |
| L1 | whole-macro transient too slow and fragile | co-simulated long benches, fewer sequencer cells, `make speed` | `make speed`; runs of docs/notes/simulation.md | `make speed`: co-simulated deck 225 / 262 / 219 CPU-s per simulated second (tt / slow_cold / fast_hot, goal 100); `whole` 2,886 / 2,734 / 3,179 (goal 500); whole with gear of order 2 stops at the POR decision at slow_cold | open (ci_time) |
| L2 | hold power over its limit | three attempts: fewer cells, fewer flip-flops, lower VDDL | sequencer_leak.sp per attempt; `whole.power_nw` in CI | 4.7 nA (landed, 0.60 V), 3.58 nA (17 flip-flops, 0.60 V), 3.29 nA (0.53 V) at tt; the whole macro 5.42 nW at tt (CI run of commit 09b2c38) | met |
| L3 | trim, trimmed, supply never ran | co-simulated sequencer, limits from measured times; supply step and pins through filters, chgtol 1e-16 and 50 us steps; the command benches on the extracted hold core | the three benches at every corner in CI | CI run of commit 33a5cb4: every run reached its end; supply +0.842 / -0.199 / +0.714%; trimmed as R9; trim as R8 | met but trim at fast_hot (R8) |
| L4 | POR can release below the floor | detector widened for tap 3; floor replicas in the bench | por_powerup.sp, por_threshold.sp at three corners and the crossings | see R1 and R7 | open (por_release_fast_hot, por_assert_slow_cold) |
| L5 | hold droop over budget at 70 C | Mc 0.15/500 um, Chold 64 pF, guard pair and mirrors larger; fix for the well junction not yet built (a guard with a second gain stage, or Mc's well on its own node) | hold_droop.sp at fast_hot and tt 70 C with its two known cases | 8.86 / 18.1 mV in 120 / 240 s at fast_hot with Mc's n-well junction and Md (1.54 / 3.08 mV before either); no leak reads 0.003 mV; the 3.5 POhm case reads its own charge within 1.1% | open (drift_120s, drift_240s, mc_well_leak) |
| L6 | offsets referred to bn2 | one pair for A1 and A2, larger units | hold_offset.sp, 30 seeds; core_sequence.sp | 1.01 mV at 3 sigma; residues as S1 | offset met; residues open |
| L7 | comparator offset and reference cascode | larger pairs and mirrors; unit-built ramp sources | comp_hi / comp_lo rows in CI (30 samples); oscillator_period.sp | before CI: 1.91 and 2.56 mV at 3 sigma; tc spread 0.038 ms over the corners and 0.26 ms over the crossings (docs/notes/crossings.md) | rows in CI |
| L8 | EN release not shown | en_release bench | as S2 | as S2 | closed |
| L9 | guard loop rings at each falling edge | stab_guard; edge charge into the droop figure | stab_guard.sp at three corners (signoff sim, its operating point settled by a 120 ms transient); hold_edges.sp at fast_hot | phase margin 82.7 / 82.7 / 82.8 degrees; bn1 - bn2 swings +510 / -169 uV at an edge and moves 0.123 aC a period onto bn2 (0.005 mV in 240 s); the coupling path is not cut | margin shown; the swing stays |
| L10 | `whole` cannot resolve droop | droop only from the droop bench | hold_droop.sp (abstol, chgtol, gmin 1e-18); `whole` prints no droop figure | as L5 | closed |
| P1 | hold-power shares cannot hold | flip-flop measured first (sequencer_cells.sp: 150 pA each at 0.53 V, tt), three attempts | as L2 | the sequencer is still about twice its 2.0 nW share; the macro meets 6 nW (5.42 nW, CI run of commit 09b2c38) | met |
| P2 | short droop run cannot resolve the drift row | full 120 s and 240 s at 70 C, 1e-18 tolerances, two known cases | hold_droop.sp | as L5; the 100 aA case reads 0.24 mV, not 1.2 mV, because bn2 sits at 0.23 V on 66 pF (docs/notes/hold.md) | bench built |
| P3 | speed goal did not close CI's budget | co-simulated long benches; goals of `make speed` | `make speed`; docs/notes/simulation.md | goals missed (see L1); 7.8 core-hours estimated | open (ci_time) |
| P4 | the order forced rework | block benches settled first, then speed, CI, crossings, drawing | docs/design-notes.md, docs/notes/ | the hold core was resized on block benches before it was drawn; speed was measured on the resized netlist | followed |
| P5 | faults planted in a drawn block do not move | circuit faults in blocks that stay schematic | tests/faults/startup_sense_on_bn.patch (bias loop) against bias_startup | the patch on a scratch copy of bias_loop.spice with the extracted hold core at slow_cold: 18.09 ms against 5.83 ms without it (limit 10 ms); in CI as the [[fault]] | start-up fault caught; the model's fault is not built (fault_circuit_model) |
