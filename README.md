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
| hold core drawn: DRC, LVS, extraction | 0 errors, match (80 devices), 11.3 pF of wiring; 577.1 x 210.6 um | 0, match | `signoff run signoff/hold_core.toml`: SIGNOFF PASS (extracted layout; docs/notes/hold_layout.md) |
| held mirror ratio, tt / slow_cold / fast_hot | 196.95 / 197.38 / 196.48 | 195 to 205 | the same run (extracted layout) |
| untrimmed period at start of hold, mid code, tt | 102.71 ms | 75 to 125 ms | `whole` at tt in the CI run of commit 09b2c38 (extracted hold core, sequencer in transistors) |
| first hold period, mid code, tt / slow_cold / fast_hot | 102.71 / 120.60 / 82.79 ms | 78 to 143 ms | `whole`, the same run |
| READY from the start of the VDD ramp, tt / slow_cold / fast_hot | 0.788 / 0.918 / 0.642 s | 1.2 s | `whole`, the same run |
| trim residual, fast_hot | -1.72% (missed; -15.57% in the CI run of commit 09b2c38, before the down element Md) | 1.5% | `signoff sim signoff/sleep_timer.toml trim --corner fast_hot --samples 0` (sequencer co-simulated, extracted hold core); tt and slow_cold: see the CI run below the table |
| hold current of the sequencer, tt, VDDL 0.53 V | 3.29 nA (3.95 nW from VDD) | share 2.0 nW | sequencer_leak.sp (docs/notes/sequencer.md) |
| hold power, tt | 5.42 nW | 6 nW | `whole` at tt, the same run |
| offset at bn2, A1 with the mirror, 3 sigma | 1.01 mV | 1.3 mV | hold_offset.sp, 30 seeds at tt (docs/notes/hold.md) |
| droop of bn2 in 120 / 240 s, fast_hot, guard offset 3 sigma | 8.86 / 18.1 mV with Mc's n-well junction and the down element Md (1.54 / 3.08 without either) (missed) | 1.9 mV in 120 s (5%), 240 s: 1.2 mV budget | hold_droop.sp, schematic, the junction from the kit's ddnwpsub model (docs/notes/hold.md) |
| programming and guard loops, phase margin, tt / slow_cold / fast_hot | 82.6 / 78.2 / 79.8 and 82.7 / 82.7 / 82.8 degrees | 45 | `signoff sim signoff/sleep_timer.toml stab_prog` and `stab_guard` at each corner (the core's schematic cells, method=gear), after their operating points were given time to settle (docs/notes/hold.md); the CI run of commit 09b2c38 gave 12.6 degrees and none at slow_cold from unsettled points |
| bias loop phase margin and start-up, tt / slow_cold / fast_hot | 136.8 / 140.4 / 136.7 degrees; 0.177 / 5.83 / 0.020 ms | 45 degrees, 10 ms | `signoff sim signoff/sleep_timer.toml stab_bias` and `bias_start` at each corner (extracted hold core, divider 4/5); the CI run of 09b2c38 gave none / 139.4 / none degrees and 12.44 ms at slow_cold (docs/notes/bias.md) |
| comparator random offset, hi / lo, 3 sigma | 1.97 / 2.13 mV | 3 mV | comp_hi, comp_lo in the CI run of commit 09b2c38, 30 samples at tt |
| programming residue after P2, tt / slow_cold / fast_hot | -378.7 / -735.4 / +256.8 uV (missed) | 30 uV (project rows) | `program` in the CI run of commit 09b2c38 (extracted hold core); schematic: -419.7 / -670.2 / +15.6 uV |
| trimmed period error, slow_cold at 0 / 70 C and 1.0 / 1.32 V | -1.83% / -1.64% / -0.73% / -1.55% (code 5) | 4% | `signoff sim signoff/sleep_timer.toml trimmed --corner slow_cold` (extracted hold core, comparator_lo's pair wells on VDD); the CI run of commit 09b2c38 had -20.1% and -13.6% at 0 C from comparator_lo's drag on t2 |
| period change, 1.0 to 1.32 V, fast_hot | +0.714% | 2% | `signoff sim signoff/sleep_timer.toml supply --corner fast_hot` (extracted hold core, filtered supply step and pins); tt -0.031% and slow_cold +0.274% in the CI run of commit 09b2c38 (the hold core's schematic), where fast_hot stopped |
| EN released near a clock edge: READY after, first period, tt / slow_cold / fast_hot | 0.787 / 0.765 / 0.642 s; 102.70 / 98.75 / 82.83 ms | 1.2 s; 78 to 143 ms | `en_release` in the CI run of commit 09b2c38 |
| VDDL, tt / slow_cold / fast_hot | 0.530 / 0.450 / 0.586 V | above the POR release | vddl_reg_load.sp (docs/notes/vddl.md) |
| crossings | every block's shortest bench ran; three budgets missed | | docs/notes/crossings.md |
| simulation speed, slowest corner | co-simulated 357 CPU-s per simulated s at slow_cold (goal 100); `whole` 2,839 at fast_hot (goal 500) | | `make speed` of commit 33a5cb4 (docs/notes/simulation.md) |

Rows of the specification that are not met, and every bench, cell and fault not built yet, stand
in `signoff/pending` with their reasons.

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
