# eleven-hold: 100 ms sleep timer for IHP SG13G2 (datasheet)

eleven-hold is a hard macro for the always-on domain of a duty-cycled sensor radio. It is a
relaxation oscillator with a 100 ms period that runs from about 5.5 nW at typical. Its bias current
is set by a resistor loop while the macro programs itself, and is then held as a voltage on a
cap_cmim node (bn2), charged through the gate tunnelling of a thin-oxide sg13_lv device (Mc).
Between refreshes the resistor loop is off and a 200:1 mirror runs the oscillator from the held
voltage. The period is trimmed once on the tester with a 5-bit code on pins.

    T = 2 C1 dV / Iosc + 2 tc,  Iosc = Iref / 200,  Iref = Vr / R(k),  dV = VDD/2,  Vr = VDD/8

dV and Vr are taps of one divider, so the period depends on R(k), C1, the mirror ratio and the tap
ratio, not on VDD. tc (0.249 ms a crossing at tt) is the comparator and latch delay.

Every figure below names the run that made it and says what it was simulated on. "Extracted core"
means the drawn hold core from its extraction with every other block from its schematic, as
`signoff run signoff/sleep_timer.toml` simulates the macro; "schematic" means every block from
its schematic; "model" is the Python trim law. Limits are the specification's.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.32 V; steady between refreshes |
| EN | in, VDD level | high: run. Low: the POR holds the sequencer in reset and every level shifter's output low, so the bias loop is off and CLK and READY are low |
| REFRESH | in, VDD level | a rising edge (100 ns or longer) requests a refresh, taken at the next CLK edge |
| TRIM4..TRIM0 | in, VDD level | trim code k (TRIM4 the MSB), read by the bias loop whenever it programs; must be held at the chosen code, since the macro stores none |
| CLK | out, VDD level | timer clock: rises at the top of the ramp, high while the ramp falls (about half the period) |
| READY | out, VDD level | rises at the first guard phase (P4a) after reset, stays high until EN falls or the POR asserts |

The top is cells/sleep_timer.spice (`sleep_timer`). The sequencer runs on VDDL, a regulated
internal rail (0.530 V at tt, 0.450 V at slow_cold, 0.586 V at fast_hot; vddl_reg_load.sp,
schematic), with a power-on reset and level shifters to the VDD pins.

## Operation

After power-up with EN high (or EN rising) the POR releases the sequencer, the bias loop starts
and the oscillator runs from the live reference. The sequencer is clocked by the timer's own CLK, so each
phase lasts whole periods.

| phase | CLK periods | bias loop | bn1 driven by | oscillator from |
|---|---|---|---|---|
| reset, from the POR's release to the first edge | - | on | equalising switch (bn1 = bn) | live mirror (M1L) |
| P0 wake (refresh only) | 1 | on | guard buffer A2 | held mirror (M1H) |
| P1 program: A1 drives bn1, Mc tunnels bn2 to bn | 5 | on | A1 | live |
| P2 equalise | 1 | on | equalising switch | live |
| P3 pre-hold | 1 | on | equalising switch | live |
| P4a guard; READY rises at the first one | 1 | on | A2 | held |
| P4 hold, until 1200 periods or REFRESH | 1200 | off | A2 | held |

Counted in rising CLK edges (benches/drivers/macro.py, EDGE_ constants; docs/notes/sequencer.md):

| event | edge |
|---|---|
| first edge after reset: P1 starts | 1 |
| P1 | 1 to 5 |
| P2, P3, P4a | 6, 7, 8 |
| hold (P4) from | 9; the first hold period is edges 9 to 10 |
| a refresh request is synchronised | 1 edge after the request |
| P0 | 2 edges after the request |
| hold again from | 11 edges after the request; the first period after a refresh is edges 11 to 12 |

A hold lasts 1200 periods, about 120 s, after which the sequencer wakes by itself (P0) and
reprograms. A refresh therefore takes ten periods (about 1.0 s), during which CLK keeps running.
A REFRESH edge that falls in P0 is merged with that wake; one in P1 to P4a is kept and ends the
next hold after its first period.

## Trim

The code sets R(k) = R0 + k Ru, so the period is linear in the code:

    T(k) = Tc (0.70 + 0.60 k / 31) + 2 tc,   k = 0 .. 31,  mid code 16,  tc = 0.249 ms

One code moves the period by 1.94% of Tc, so the best code leaves at most 0.97% of quantisation.
The tester's routine (benches/drivers/trim.py) takes one measurement, computes one code and checks once, at
27 C and 1.2 V:

1. Power up at code 16 and measure the first hold period, T(16) (edges 9 to 10).
2. Tc = (T(16) - 2 tc) / (0.70 + 0.60 x 16/31); k = round(31/0.60 x ((100 ms - 2 tc) / Tc - 0.70)),
   clamped to 0..31.
3. Set TRIM to k, pulse REFRESH, and measure the first period after the refresh (edges 11 to 12
   after the request). It must be within 1.5% of 100 ms.

| corner (27 C, 1.2 V) | T(16) | code | period after the refresh | residual |
|---|---|---|---|---|
| tt | 101.767 ms | 15 | 100.886 ms | +0.886% |
| slow_cold | 125.239 ms | 5 | 98.969 ms | -1.031% |
| fast_hot | 81.504 ms | 28 | 98.280 ms | -1.720% (unmet) |
| tt, 10 mismatch samples | 98.47 to 105.85 ms | 13 to 17 | 99.78 to 101.17 ms | -0.219% to +1.168% |

Run: `trim` in the CI run of commit 33a5cb4 (extracted core, sequencer co-simulated;
docs/data/signoff_trim_33a5cb4.csv). At fast_hot the law predicts 100.14 ms at code 28; the
step that P2 leaves on bn2 and A0's offset changing with the code make up most of the rest
(signoff/pending).

![Period against trim code](datasheet_period_code.png)

The lines are the law from each corner's measured T(16). The crosses are T(16) at tt scaled by
the live bias current of bias_code.sp at nine codes (tt, schematic; docs/data/bias_code_tt.csv):
they lie on the law within 0.09%, since A0's offset (1.35 mV at tt) hardly changes with the code
there. The live current is 0.89% below Vr/R(k) of its own string at every code at tt.

![Trim residual under mismatch](datasheet_trim_residual.png)

## Specification

Margin is the distance to the nearer limit at the worst corner. Rows marked unmet are in
signoff/pending with their best figure.

| row | limit | value | margin | corner | source | run |
|---|---|---|---|---|---|---|
| untrimmed period at start of hold, mid code | 75 to 125 ms | 101.83 ms | 23.2 ms | tt, 27 C, 1.2 V | extracted core, sequencer in transistors | `whole`, CI run of commit 33a5cb4 |
| residual after trim | within 1.5% | +0.886 / -1.031 / -1.720% (unmet at fast_hot) | -0.22 points | tt / slow_cold / fast_hot | extracted core, sequencer co-simulated | `trim`, CI run of commit 33a5cb4 |
| the same under mismatch | within 1.5% | -0.219% to +1.168% (10 samples) | 0.33 points | tt | the same | the same |
| trimmed period at every corner of supply and temperature | within 4% | -1.83% to +2.66% | 1.34 points | fast_hot, 70 C, 1.0 V | the same | `trimmed`, CI run of commit 33a5cb4 |
| period change, 1.0 to 1.32 V | at most 2% | +0.842 / -0.199 / +0.714% | 1.16 points | tt | the same | `supply`, CI run of commit 33a5cb4 |
| start-up: READY from the start of the VDD ramp | 1.2 s | 0.787 / 0.942 / 0.639 s | 0.258 s | slow_cold | extracted core, sequencer in transistors | `whole`, CI run of commit 33a5cb4 (slow_cold: `signoff sim signoff/sleep_timer.toml whole --corner slow_cold`, 1.6 s span) |
| start-up: READY after EN is released near a clock edge | 1.2 s | 0.786 / 0.940 / 0.640 s | 0.260 s | slow_cold | extracted core, sequencer co-simulated | `en_release`, CI run of commit 33a5cb4 (slow_cold: `signoff sim signoff/sleep_timer.toml en_release --corner slow_cold`) |
| bias loop start-up | 10 ms | 0.177 / 5.89 / 0.020 ms | 4.11 ms | slow_cold | extracted core | `bias_start`, CI run of commit 33a5cb4 |
| drift over a 120 s hold at 70 C | at most 5% | +3.22% / +0.73% / +21.2% (unmet at fast_hot: bn2 droops -8.86 mV in 120 s times -2.39% per mV) | -16.2 points | tt / slow_cold / fast_hot, 70 C | model (schematic hold core) | `signoff sim signoff/sleep_timer.toml model --corner C` |
| hold power | at most 6 nW | 5.53 nW | 0.47 nW | tt, 27 C, 1.2 V | extracted core, sequencer in transistors | `whole`, CI run of commit 33a5cb4 |
| stretch: average power with a 120 s refresh | at most 8 nW | 6.40 nW | 1.60 nW | tt | model (hold power 5.53 nW of `whole`, CI run of commit 33a5cb4, extracted core; refresh energy from schematic block runs) | `python3 -m benches.drivers.model_bench --corner tt --no-droop` |
| stretch: drift over 240 s at 70 C | at most 5% | +6.57% at tt (unmet), +1.49% at slow_cold, +43.3% at fast_hot (unmet: -18.13 mV in 240 s) | -38.3 points | tt / slow_cold / fast_hot, 70 C | model (schematic hold core) | `signoff sim ... model --corner fast_hot` |

The rows that the project adds for the function, stability and the hold stage:

| row | limit | value | margin | source | run |
|---|---|---|---|---|---|
| first hold period, mid code, tt / slow_cold / fast_hot | 78 to 143 ms | 101.83 / 124.26 / 82.07 ms | 4.07 ms (fast_hot) | extracted core | `whole`, CI run of commit 33a5cb4; slow_cold from `signoff sim ... whole --corner slow_cold` |
| first period after EN release, tt / slow_cold / fast_hot | 78 to 143 ms | 102.76 / 124.66 / 82.58 ms | 4.58 ms (fast_hot) | extracted core | `en_release`, as above |
| held mirror ratio, tt / slow_cold / fast_hot | 195 to 205 | 196.95 / 197.38 / 196.48 | 1.48 (fast_hot) | extracted core | `signoff run signoff/hold_core.toml` |
| bias loop phase margin | 45 degrees | 136.8 / 140.4 / 136.7 | 91.7 | extracted core | `stab_bias`, CI run of commit 33a5cb4 |
| programming loop phase margin | 45 degrees | 82.5 / 78.2 / 79.3 | 33.2 (slow_cold) | the core's schematic cells | `stab_prog`, the same |
| guard loop phase margin | 45 degrees | 82.7 / 82.7 / 82.8 | 37.7 | the core's schematic cells | `stab_guard`, the same |
| comparator offset, hi / lo, 3 sigma of 30 samples | 3 mV | 1.97 / 2.04 mV | 0.96 mV | schematic | `comp_hi`, `comp_lo`, the same, tt |
| programming residue bn2 - bn after P2 | 30 uV | -211.1 / -737.0 / +138.8 uV (unmet) | -707 uV (slow_cold) | extracted core | `program`, the same |
| the same after a refresh | 30 uV | -436.8 / -758.3 / -2.5 uV (unmet) | -728 uV (slow_cold) | extracted core | `program`, the same |
| model against transistors, period, mid code | within 2% | -0.563% (tt: model 101.19 ms, macro 101.77 ms), -2.42% (slow_cold: 121.61 against 124.63 ms, unmet), +0.478% (fast_hot: 82.40 against 82.01 ms) | -0.42 points (slow_cold) | extracted core, sequencer co-simulated | `signoff sim signoff/sleep_timer.toml agree --corner C` at each corner |
| sequencer bench / reset test | 0 failures / 0 unknown outputs | 0 of 8105 edges / 0 of 3417 checks | - | RTL in Icarus | `signoff sim signoff/sleep_timer.toml logic --corner tt` |
| sequencer routed: setup / hold slack, kit slow and fast Liberty, 5% derate; route violations | >= 0 ns / >= 0 ns / 0 | 999996.8 ns (a 50 ms clock) / 0.126 ns (fast) / 0 | 0.126 ns | OpenROAD-flow-scripts layout with extracted parasitics | `signoff sim signoff/sleep_timer.toml flow --corner tt` |

![Trimmed period at the corners](datasheet_trimmed.png)

## Schematic and extracted core side by side

| figure | schematic | extracted core |
|---|---|---|
| held mirror ratio Iref / I(iheld), tt / slow_cold / fast_hot | 196.97 / 197.39 / 196.50 (hold_mirror.sp) | 196.95 / 197.38 / 196.48 (`signoff run signoff/hold_core.toml`) |
| bias loop start-up, tt | 0.072 ms (bias_start.sp, 27 C, 1.2 V; `python3 scripts/datasheet_runs.py startup`) | 0.177 ms (`bias_start`, CI run of commit 33a5cb4) |
| programming residue after P2, fast_hot, with Md | +24.1 uV (core_sequence.sp, docs/notes/hold.md) | +138.8 uV (`program`, CI run of commit 33a5cb4) |
| refresh residue after P2, fast_hot, with Md | +15.9 uV (the same) | -2.5 uV (the same) |

The drawn core adds 11.3 pF of wiring, 4.2 pF of it on bn2; the mirror ratio moves by 0.02 and
the residue at fast_hot by about +115 uV. The other figures exist from one of the two only: the
droop and the block power from the schematic, the period, trim and hold power from the extracted
core.

## Hold power by block

Block runs at tt, 27 C, 1.2 V, each on its own bench, so the sum is an estimate, not a measurement;
the macro's own figure is the `whole` run's 5.53 nW (extracted core).

| block | current | power | run |
|---|---|---|---|
| sequencer on VDDL (0.53 V), clock low | 3.29 nA | 3.95 nW (times VDD, VDDL is a follower) | sequencer_leak.sp, schematic, kit cell SPICE (docs/notes/sequencer.md) |
| oscillator: ramp, both comparators, latch | 0.791 nA | 0.95 nW | oscillator block benches, schematic (docs/notes/oscillator.md) |
| hold core (bias loop off, guard on) | 322.4 pA | 0.387 nW | hold_offset.sp, no seed, schematic (docs/notes/hold.md) |
| six level shifters and the POR | about 0.29 nA | 0.34 nW | level_up and por benches, schematic (docs/notes/vddl.md) |
| VDDL regulator, own current | 52 pA | 0.06 nW | vddl_reg_load.sp, schematic (docs/notes/vddl.md) |
| divider | not measured alone | - | - |

Their sum, 5.69 nW without the divider, is 0.16 nW above the `whole` run's figure; the block
benches were not set up to add up to it.

The sequencer takes most of it, twice the architecture's 2.0 nW share. At fast_hot its leakage
rises to 177 nA (234 nW); the hold-power row is judged at typical only.

## Hold droop

![Droop of bn2](datasheet_droop.png)

hold_droop.sp at tt, 70 C, case 0 (guard offset forced to +3 and -3 sigma, 0.72 mV, Mc's n-well
junction included), schematic: bn2 moves -1.36 mV in 120 s and -2.77 mV in 240 s at -3 sigma, and
-0.92 / -1.89 mV at +3 sigma. The drift is the charge that crosses into bn2 over the node's
73.18 pF (docs/data/hold_droop_tt_70C.csv, `python3 scripts/datasheet_runs.py droop`, 109 s of wall
time for both cases on one thread). At fast_hot the same bench gives 8.86 mV in 120 s and 18.1 mV
in 240 s (docs/notes/hold.md): the n-well of Mc draws 12 pA out of bn1 at 70 C, which the guard's
output resistance turns into about -3 mV of offset. This is the unmet drift row.

## Start-up

![Start-up](datasheet_startup.png)

Top: bias_start.sp at tt, schematic: the bias loop current from the VDD ramp (1 ms) through its
enable at 2 ms, settled within 0.072 ms at 32.1 nA. Bottom: oscillator_period.sp at tt, schematic,
from power-up: the ramp and CLK with the oscillator fed from the bench's current source (not the
bias loop); first edge at 80.9 ms, period 102.47 ms. The whole macro from power-up to READY
(`whole`, about 47 CPU-minutes at tt) was not rerun for a waveform; its READY times are in the
table above.

## Layout

![Hold core layout](hold_core_layout.png)

The hold core: 577.1 x 210.6 um, 80 devices, 0 DRC errors, LVS match (`signoff run
signoff/hold_core.toml`; docs/notes/hold_layout.md). The rest of the macro is not drawn.

## Runs behind this datasheet

`make datasheet-data` reruns the block runs and `make datasheet-plots` redraws the plots from
docs/data/. Made for this datasheet, all schematic, one thread each:

| run | what | wall time |
|---|---|---|
| `python3 scripts/datasheet_runs.py droop` | hold_droop.sp, tt, 70 C, case 0, with bn2's current written out | 109 s |
| `python3 scripts/datasheet_runs.py codes` | bias_code.sp, tt, codes 0, 4, 8, 12, 16, 20, 24, 28, 31 | 76 s |
| `python3 scripts/datasheet_runs.py startup` | bias_start.sp and oscillator_period.sp, tt | 47 s |
| `python3 scripts/datasheet_runs.py signoff RUN --commit 33a5cb4` | the trim and trimmed benches of the CI run of commit 33a5cb4, read from its build folder | - |

Not run for it: the whole macro or the trim bench at codes other than those the trim routine
chose, bias_code.sp at slow_cold and fast_hot, the droop at slow_cold with 70 C, and any run on
the extracted core beyond those of the CI run of commit 33a5cb4 and the two signoff sims named
above. The layout picture is the committed one (`make hold-core-png` was not rerun).
