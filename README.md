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
         │            └─ t4 ─► vddl_reg ─► VDDL ─► por ─► rst_n ─┘                    ▼
         └──────────────────────────────────────────────── bias_on, p1, guard, held, READY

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

Every figure names the run that made it; all are from schematic simulations (no layout is drawn
yet). The signed-off figures are those of `signoff run signoff/sleep_timer.toml`; the rest are
block runs (`scripts/block.py BENCH --corner C`).

| figure | value | limit | run (all schematic; no layout is drawn yet) |
|---|---|---|---|
| untrimmed period at start of hold, mid code, tt 27 C 1.2 V | 104.84 ms | 75 to 125 ms | `whole`, tt: `signoff sim ... whole --corner tt`, 63 minutes |
| READY from the start of the VDD ramp, tt | 0.813 s | 1.2 s | `whole`, tt (signoff) |
| hold power, tt 27 C 1.2 V | 8.31 nW (missed) | 6 nW | `whole`, tt (signoff) |
| bn2 - bn after P2, first programming / refresh, tt / slow_cold / fast_hot | +55.9 / +56.3, -179 / +30.8, +422 / +422 uV (missed) | 30 uV (project rows) | `program` (benches/blocks/core_sequence.sp) in the signoff run of CI |
| `whole` at slow_cold (1.0 V, 0 C) | stops at 0.10 s, 'timestep too small' | | `whole`, slow_cold, in the signoff run of CI |
| first hold period and READY at fast_hot (1.32 V, 70 C) | 81.55 ms, 0.641 s | 78 to 143 ms, 1.2 s | `whole`, fast_hot, in the signoff run of CI (74 minutes of transient) |
| oscillator period with ideal taps, tt / slow_cold / fast_hot | 102.14 / 112.27 / 91.81 ms | 78 to 143 ms at mid code | oscillator_period.sp (docs/notes/oscillator.md) |
| sequencer current from VDDL in hold, tt, VDDL 0.6 V | 4.7 nA (5.6 nW from VDD) | share 2.0 nW | sequencer_leak.sp (docs/notes/sequencer.md) |
| VDDL, tt / slow_cold / fast_hot | 0.600 / 0.502 / 0.660 V | above the POR release, 0.34 to 0.46 V | vddl_reg_load.sp (docs/notes/vddl.md) |
| A0 offset (n1 - t7), tt at 1.0 / 1.2 / 1.32 V | 1.196 / 1.348 / 1.449 mV | change 0.3 mV | core_sequence.sp |
| trim unit, typ at 0 / 27 / 70 C | 98.04 / 98.02 / 98.13 kOhm | | resistor_unit.sp |

Rows of the specification that are not met, and every bench, cell and fault not built yet, stand
in `signoff/pending` with their reasons.

## Commands

    make run      # the macro at typical: prints period_ms, ready_s and power_nw
    make check    # the README's test command: unit tests, then sign-off, then the pending list

`make check` runs `signoff run signoff/sleep_timer.toml` whole. signoff is a tool this project
needs; it is installed on the machine and is not part of the repository. The last line it prints
is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed
is on the pending list). `make tables` remakes the sizing tables in tables/ from ngspice sweeps
of the kit; `make all` builds the sequencer netlist from the RTL.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/sleep_timer.spice is the top |
| rtl/, synth/, mk/ | the sequencer's SystemVerilog, its Yosys script and make rules |
| benches/ | whole-macro deck (whole.sp) and block benches (benches/blocks/) |
| model/ | ngspice runs, the trim routine and the supply bench (Python) |
| scripts/ | table generator, netlist conversion, block bench runner |
| tables/ | gm/ID, leakage, tunnelling and resistor tables (generated by scripts/tables.py) |
| signoff/ | configuration, the locked limits and the pending list |
| docs/ | design notes and the review table |
| tests/ | unit tests of the project's own measurements and scripts |
