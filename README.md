# eleven-hold: a program-and-hold sleep timer for IHP SG13G2

eleven-hold is a hard macro for the always-on domain of a duty-cycled sensor radio: a 100 ms
relaxation oscillator that runs from a few nanowatts and is trimmed once on the tester. Its bias
current is set by a resistor loop while programming and then held on a cap_cmim node, which is
charged through the gate tunnelling of a thin-oxide sg13_lv device. Between refreshes the loop
is off and a 200:1 mirror runs the oscillator from the held voltage.

    VDD ─┬─ divider (8 PMOS diodes) ─ t7 ─► A0 ─► Mf ─► bn ─► M0 (20 units)          bias loop
         │            │    │   │             ▲              │                        (R1 = R0 + trim
         │            │    │   │     R1 ─ n1 ┘              ├─► M1L (10 series) ─► ilive   string)
         │            │    │   │                            └─► A1/A2 ─► bn1 ─ Mc ─ bn2 ─ Chold
         │            │    │   │                                                 └─► M1H ─► iheld
         │            │    │   └─ t2 ─► comparator_lo ─┐
         │            │    └────── t6 ─► comparator_hi ─┼─► sr_latch ─► CLK, clk_l ─► sequencer (VDDL)
         │            │                  ramp (C1) ◄────┘        ▲                    │ level_up
         │            └─ t3 ─► vddl_reg ─► VDDL ─► por ─► rst_n ─┘                    ▼
         └──────────────────────────────────────────────────── bias_on, p1, guard, READY

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.32 V |
| EN | in | high: run; low: everything in reset, bias loop off, CLK low |
| REFRESH | in | rising edge requests a refresh, taken at the next hold (pulse of 100 ns or more) |
| TRIM4..TRIM0 | in | trim code k, period T(k) = Tc (0.70 + 0.60 k/31) |
| CLK | out | timer clock, rising edge at the top of the ramp |
| READY | out | high from the first guard phase (P4a) until reset |

## Results

Every figure names the run that made it and says what it was simulated on. The signed-off figures
are those of `signoff run signoff/sleep_timer.toml` (the README's test command, below), which
simulates the drawn hold core from its extraction in every bench (in the CI run of commit 09b2c38
the command benches trim, trimmed, supply and en_release still got its schematic without wiring,
docs/design-notes.md) and every other block from its schematic; its
figures are in build/signoff/sleep_timer/report.json and spec/values.csv of that run. The rest are
block runs (`python3 scripts/block.py BENCH --corner C`), all schematic. The review table,
docs/review.md, names the run behind each review finding.

| figure | value | limit | run |
|---|---|---|---|
| hold core drawn: DRC, LVS, extraction | 0 errors in signoff's DRC, every part of N+ Activ on the substrate within 16 um of a tie (LU.b: 20 um; a KLayout script outside the repository, docs/notes/hold_layout.md), match (80 devices), 11.3 pF of wiring; 577.1 x 214.4 um | 0, match | `signoff run signoff/hold_core.toml`: SIGNOFF PASS (extracted layout; docs/notes/hold_layout.md) |
| held mirror ratio, tt / slow_cold / fast_hot | 196.95 / 197.38 / 196.48 | 195 to 205 | the same run (extracted layout) |
| untrimmed period at start of hold, mid code, tt | 101.87 ms | 75 to 125 ms | `whole` at tt in the CI run of commit 5f7d169 (extracted hold core, sequencer in transistors) |
| first hold period, mid code, tt / slow_cold / fast_hot | 101.87 / 124.17 / 81.99 ms | 78 to 143 ms | `whole` in the CI run of commit 5f7d169 |
| READY from the start of the VDD ramp, tt / slow_cold / fast_hot | 0.786 / 0.942 / 0.639 s | 1.2 s | `whole`, the same run |
| trim residual, tt / slow_cold / fast_hot; 10 mismatch samples at tt | +0.833% / -1.084% / -1.801% (missed at fast_hot; -15.57% before the down element Md); -1.148% to +1.434% | 1.5% | `trim` in the CI run of commit 5f7d169 (sequencer co-simulated, extracted hold core) |
| hold current of the sequencer, tt, VDDL 0.53 V | 3.29 nA (3.95 nW from VDD) | share 2.0 nW | sequencer_leak.sp (docs/notes/sequencer.md) |
| hold power, tt | 5.54 nW | 6 nW | `whole` at tt in the CI run of commit 5f7d169 |
| offset at bn2, A1 with the mirror, 3 sigma | 1.01 mV | 1.3 mV | hold_offset.sp, 30 seeds at tt (docs/notes/hold.md) |
| droop of bn2 in 120 / 240 s, fast_hot, guard offset 3 sigma | 8.86 / 18.1 mV with Mc's n-well junction and the down element Md (1.54 / 3.08 without either) (missed) | 1.9 mV in 120 s (5%), 240 s: 1.2 mV budget | hold_droop.sp, schematic, the junction from the kit's ddnwpsub model (docs/notes/hold.md) |
| programming and guard loops, phase margin, tt / slow_cold / fast_hot | 82.5 / 78.2 / 79.3 and 82.7 / 82.7 / 82.8 degrees | 45 | stab_prog, stab_guard in the CI run of commit 5f7d169 (the core's schematic cells), their operating points settled by longer transients (docs/notes/hold.md) |
| bias loop phase margin, code 31, tt / slow_cold / fast_hot | 49.3 / 51.8 / 47.4 degrees | 45 degrees | stab_bias in the CI run of commit 5f7d169 (extracted hold core, divider 4/5; docs/notes/bias.md) |
| bias loop start-up, tt / slow_cold / fast_hot | 0.178 / 5.90 / 0.020 ms | 10 ms | bias_start in the CI run of commit 5f7d169 (extracted hold core, divider 4/5; docs/notes/bias.md) |
| comparator random offset, hi / lo, 3 sigma | 1.97 / 2.04 mV | 3 mV | comp_hi, comp_lo in the CI run of commit 5f7d169, 30 samples at tt |
| programming residue after P2, tt / slow_cold / fast_hot | -222.9 / -738.9 / +174.6 uV; a refresh -434.6 / -745.5 / +41.3 uV (missed) | 30 uV (project rows) | `program` in the CI run of commit 5f7d169 (extracted hold core with Md) |
| trimmed period error at 12 supply and temperature points | -1.76% to +2.48% (fast_hot 70 C 1.0 V the largest) | 4% | `trimmed` in the CI run of commit 5f7d169 (extracted hold core); the CI run of commit 09b2c38 had -20.1% and -13.6% at ss 0 C from comparator_lo's drag on t2 |
| period change, 1.0 to 1.32 V, tt / slow_cold / fast_hot | +0.789% / -0.201% / +0.714% | 2% | `supply` in the CI run of commit 5f7d169 (extracted hold core, filtered supply step and pins) |
| EN released near a clock edge: READY after, first period, tt / slow_cold / fast_hot | 0.786 / 0.940 / 0.640 s; 102.71 / 124.74 / 82.47 ms | 1.2 s; 78 to 143 ms | `en_release` in the CI run of commit 5f7d169 |
| VDDL, tt / slow_cold / fast_hot | 0.530 / 0.450 / 0.586 V | above the POR release | vddl_reg_load.sp (docs/notes/vddl.md) |
| crossings | every block's shortest bench ran; three budgets missed | | docs/notes/crossings.md |
| simulation speed, slowest corner | co-simulated 517 CPU-s per simulated s at slow_cold (goal 100); `whole` 2,079 at fast_hot (goal 500) | | `make speed` of commit 5f7d169, beside the end of its CI run (docs/notes/simulation.md) |

Rows of the specification that are not met, and every bench, cell and fault not built yet, stand
in `signoff/pending` with their reasons.

## Known issues

Breaches of the kit's rules or of the project's own limits that `signoff run` does not show, each
under its name. None is open.

## Commands

    make run      # the macro at typical: prints period_ms, ready_s and power_nw
    make check    # the README's test command: unit tests, then sign-off, then the pending list
    make speed    # CPU seconds per simulated second of the two whole-macro decks (a benchmark)

`make check` runs `signoff run` whole on signoff/hold_core.toml (the drawn hold core) and on
signoff/sleep_timer.toml (the macro). signoff is a tool this project
needs; it is installed on the machine and is not part of the repository. The last line it prints
is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed
is on the pending list). `make tables` remakes the sizing tables in tables/ from ngspice sweeps
of the kit; `make all` builds the sequencer netlist from the RTL, its co-simulation model and
the hold core's layout (build/layout; no GDS is committed).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/sleep_timer.spice is the top |
| rtl/, synth/, mk/ | the sequencer's SystemVerilog, its Yosys script and make rules |
| benches/ | whole-macro deck (whole.sp) and block benches (benches/blocks/) |
| model/ | ngspice runs, the trim routine and the supply bench (Python) |
| scripts/ | table generator, netlist conversion, block bench runner, speed benchmark, hold core layout generator (scripts/layout/) |
| tables/ | gm/ID, leakage, tunnelling and resistor tables (generated by scripts/tables.py) |
| signoff/ | configuration, the locked limits and the pending list |
| docs/ | design notes, block notes (docs/notes/), the review table (docs/review.md) and the hold core's layout picture |
| tests/ | unit tests of the project's own measurements and scripts |
