# VDDL domain: regulator, power-on reset, level shifter

The sequencer runs from VDDL, a supply taken from tap 3 of the divider (3/8 VDD) and set
nUT ln 10 above it by the regulator's unequal input pair: 0.530 V at tt, 0.450 V at slow_cold
and 0.586 V at fast_hot (vddl_reg_load.sp, schematic, below). Three cells serve it. `vddl_reg`
copies the tap onto a reservoir capacitor, `por` holds the logic in reset until VDDL is high
enough, and four `level_up` cells bring the sequencer's outputs back to VDD.

VDDL was VDD/2 (tap 4) at first. The sequencer's hold current grows with VDDL, and VDDL is a
follower from VDD, so every nanoamp of it costs VDD times that in hold power: lowering VDDL is
one of the hold-power attempts (docs/design-notes.md, "Sequencer and VDDL domain"). Tap 3 by
itself would leave 0.375 V at slow_cold, where a refresh pulse must last 500 ns to be caught
(sequencer_pulse.sp); the offset of about 80 mV keeps slow_cold at 0.45 V, where 100 ns is
caught, and keeps the reset's release above the level shifter's floor.

## Present design: tap 3 (schematic runs)

`python3 scripts/block.py vddl_reg_load.sp --corner C` (tap parameter 3; the whole VDDL load:
synthesised sequencer, reset buffer, four level shifters, clock buffer):

| figure (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| VDDL, V | 0.5299 | 0.4504 | 0.5857 |
| above the tap (3/8 VDD), mV | 79.9 | 75.4 | 90.7 |
| load current before the first clock edge (sequencer, shifters, buffer) | 2.88 nA | 0.042 nA | 151.6 nA |
| own current of the regulator | 52 pA | 1.0 pA | 0.37 nA |
| dip at the first rising / falling clock edge, mV | 12.2 / 6.9 | 8.9 / 5.2 | 18.9 / 12.2 |
| start-up after a 10 us ramp / settled within 20 mV, ms | 0.004 / 1.35 | 0.94 / 2.46 | 0.000 / 0.05 |
| overshoot, mV | 42 | 10 | 32 |

At slow_cold VDDL still falls 1.5 mV in the last 5 ms before the first edge: the follower cannot
pull VDDL down, so the 10 mV overshoot leaks away through the 42 pA load.

`python3 scripts/block.py por_powerup.sp --corner C` (VDD ramps of 10 us and 100 ms with EN high,
VDDL from vddl_reg on tap 3, rst_n through the top's reset buffer into the sequencer and four
level shifters; floor = the VDDL from which two replica level shifters give right outputs;
margin = VDDL at release minus that floor):

| figure (schematic) | tt 10 us | tt 100 ms | slow_cold 10 us | slow_cold 100 ms | fast_hot 10 us | fast_hot 100 ms |
|---|---|---|---|---|---|---|
| floor of the level shifters, VDDL, V | 0.384 | 0.156 | 0.320 | 0.156 | 0.287 | 0.263 |
| VDDL at release, V | 0.510 | 0.278 | 0.420 | 0.368 | 0.538 | 0.334 |
| release margin, mV | 126 | 122 | 100 | 212 | 251 | 70 |
| highest rst_n while VDDL is under the floor, mV | 33 | 10 | 42 | 15 | 22 | 558 |
| sequencer in its reset state at release | yes | yes | yes | yes | yes | yes |
| fail (the bench's own criteria) | 0 | 0 | 0 | 0 | 0 | 0 |

The floor is found per run, from the replica shifters' outputs, so it moves with the ramp. At fast_hot with the 100 ms ramp rst_n
follows VDD up to 558 mV while VDDL is still under the floor of 0.263 V: the detector's
5x-wide hv NMOS (widened so that slow_cold releases under its 0.45 V) outruns the tunnelling
reference at ff and 70 C at that VDD. The bench's release (rst_n passing half the final VDD) then
comes 70 mV above the floor, but rst_n is already high for the VDD of the moment. The case stays
listed (por_release_fast_hot in signoff/pending).

The tables from here on were run with VDDL at VDD/2 on the earlier regulator (equal input pair)
and POR (1/5 the detector width); the level shifter's own figures do not depend on the tap.

## Design

### vddl_reg (VDD VSS tl VDDL)

A five-transistor error amplifier with hv NMOS inputs compares VDDL with the tap and drives
the gate `o` of an lv NMOS source follower from VDD, which feeds 10.8 pF of cap_cmim on VDDL.
The tap sees a single hv gate. The amplifier's tail is mirrored from the gate current of an
lv PMOS whose channel and n-well sit on VDD (about 16 pA at tt), so the regulator takes about
50 pA of its own at tt.

- The follower answers a clock edge by itself: a dip raises its Vgs and its current
  exponentially. The amplifier only sets the DC level.
- The amplifier's output node carries 0.52 pF split about 4:1 between VDD and VSS. It is the
  dominant pole (about 5 times below gm of the follower over the reservoir, because both the
  tail and the load scale with the same corners), and on a VDD ramp it lifts `o` close to its
  final value, so VDDL rises with VDD instead of waiting for a picoamp tail.
- The follower is lv because an hv follower's Vgs does not fit under 1.0 V with VDDL at 0.5 V.

### por (VDD VSS VDDL EN rst_n)

An hv NMOS with its gate on VDDL pulls node `d` down against a picoamp pull-up, a PMOS mirror
of the same tunnelling reference as in the regulator. When VDDL can sink the reference, `d`
falls, an inverter with an lv pull-down raises `valid`, and rst_n = valid AND EN through an hv
NAND and driver. While VDDL is invalid, a switched second mirror branch doubles the pull-up,
which gives the hysteresis. Once VDDL is valid the detector draws only the reference, about
36 pA at tt in total.

- `d` and the NAND output each have a 73 fF cap_cmim to VDD, so a 10 us VDD ramp carries them
  up with VDD and rst_n stays low while the picoamp currents cannot follow.
- The threshold is set by hv NMOS subthreshold current against a gate-tunnelling current. It
  follows process and temperature in the same direction as the level shifter's floor and
  moves only about 30 mV per 0.2 V of VDD, so during a slow VDD ramp the reset releases with
  VDDL above the level shifter's floor at tt and at slow_cold. At 70 C it can release with VDDL
  under that floor, with typical as well as fast transistors (listed).

### level_up (VDD VDDL VSS rst_n in out)

A cross-coupled hv PMOS pair with two stacked lv NMOS pull-downs (3 um each) on each side. In
series with each cross-coupled PMOS is an hv PMOS limiter, 40 um long, whose gate is the VDDL
input of its own side, so the pull-up is weak exactly while that side is being pulled down
(R7). An lv inverter on VDDL inside the cell makes the complement. The output is
`out = y AND rst_n` in hv gates, so the output is 0 while rst_n is low, also while VDD ramps.

- The stacked pull-downs keep the leak with VDD on their drains to a few pA.
- Every VDD-side gate is hv, so nothing on VDD tunnels.

## Results

All figures are from schematic simulations (kit models, estimated wire capacitance on every
internal net), run with `scripts/block.py BENCH --corner C [--vdd V] [--param ...]` (`scripts/block.py --suite-vddl` runs every row of the tables below).
The crossings are ss at 1.32 V and 0 C (slow_cold with `--vdd 1.32`) and ff at 1.0 V and
70 C (fast_hot with `--vdd 1.0`). VDDL is VDD/2 in every level shifter and POR run unless it
is the swept quantity.

### vddl_reg

Bench `vddl_reg_load.sp`: VDD ramps from 0 in 10 us (or 100 ms), the tap comes from an ideal
VDD/2 behind 300 MOhm, and VDDL carries the synthesised sequencer (build/sequencer.spice, kit
cell SPICE), its six level shifters and a kit clock buffer. rst_n is released 30 ms after the
ramp and the clock (10 ms period) starts 10 ms later. Start-up is the time from the end of
the ramp until VDDL first reaches 90% of VDD/2 (negative: before the ramp ends); settling is
the last time VDDL is more than 20 mV off, before the first clock edge.

| figure (schematic) | tt | slow_cold | fast_hot | ss 1.32 V 0 C | ff 1.0 V 70 C |
|---|---|---|---|---|---|
| VDDL, V | 0.6000 | 0.5015 | 0.6602 | 0.6599 | 0.4999 |
| load current (sequencer, shifters, buffer) | 4.43 nA | 70 pA | 225 nA | 155 pA | 196 nA |
| own current of the regulator | 52 pA | 1.6 pA | 0.37 nA | 17 pA | 124 pA |
| current drawn from the tap | < 1 fA | < 1 fA | < 1 fA | < 1 fA | < 1 fA |
| dip at a rising / falling clock edge, mV | 14.9 / 9.1 | 10.5 / 6.6 | 25.2 / 19.1 | 14.6 / 8.9 | 14.9 / 9.6 |
| start-up after a 10 us ramp, ms | 0.002 | 0.31 | 0.000 | 0.010 | 0.001 |
| settled within 20 mV, 10 us ramp, ms | 1.39 | 1.04 | 0.09 | 6.85 | 0.06 |
| overshoot, 10 us ramp, mV | 47 | 15 | 35 | 50 | 0.3 |
| start-up / settled, 100 ms ramp, ms | -10.9 / -4.0 | -9.3 / 9.5 | -10.1 / -3.2 | | |
| overshoot, 100 ms ramp, mV | 3.4 | 23 | 0.7 | | |

Bench `vddl_reg_step.sp` shows the loop's settling. The load is a current source (no
conductance, so the least damping) at the sequencer current measured above, stepped up by
half at 40 ms and back at 140 ms. Ringing is how far VDDL swings past its final value after
the extreme, as a share of the excursion. A second-order loop with 45 degrees of phase
margin rings by about 25%, one with 60 degrees by about 10%.

| figure (schematic) | tt | slow_cold | fast_hot | ss 1.32 V 0 C | ff 1.0 V 70 C |
|---|---|---|---|---|---|
| load, A | 4.4n | 70p | 225n | 155p | 196n |
| dip / bump for a step of half the load, mV | 11.3 / 11.0 | 8.6 / 7.4 | 14.4 / 14.3 | 7.0 / 6.6 | 14.6 / 14.4 |
| time to the lowest point, ms | 0.18 | 6.6 | 0.015 | 2.4 | 0.015 |
| ringing after the dip / after the bump, % | 0 / 0 | 0 / 0.6 | 0 / 0 | 2.3 / 8.3 | 0 / 0 |

The reservoir needs no help from the loop at a clock edge. At slow_cold the follower carries
only 70 pA, so a dip takes tens of milliseconds to recover, still well inside a 100 ms period.

### por

Bench `por_threshold.sp`: VDD steady, VDDL driven through 10 kOhm from 0 to 0.6 VDD in
400 ms, held at VDD/2 and brought back down in 400 ms, EN pulsed low at the hold, rst_n loaded
with 100 fF. The assert level includes the detector's lag at this rate (about 1.1 mV/ms).
Bench `por_powerup.sp`: VDD ramps with EN tied high through 100 kOhm, VDDL comes from
`vddl_reg` on the tap stand-in, and rst_n drives the synthesised sequencer's reset pins and
six level shifters. Its static current is the POR's VDD pin, which also feeds the gate
current of every lv reset pin that rst_n drives.

| figure (schematic) | tt | slow_cold | fast_hot | ss 1.32 V 0 C | ff 1.0 V 70 C |
|---|---|---|---|---|---|
| release, VDDL rising, V | 0.394 | 0.429 | 0.339 | 0.462 | 0.298 |
| assert, VDDL falling, V | 0.344 | 0.331 | 0.304 | 0.390 | 0.261 |
| hysteresis, mV | 49 | 98 | 35 | 72 | 36 |
| EN low to rst_n low / EN high to rst_n high, us | 0.7 / 0.7 | 0.9 / 0.9 | 0.6 / 0.6 | 0.7 / 0.7 | 0.7 / 0.7 |
| static current, rst_n on 100 fF | 36 pA | 3.4 pA | 357 pA | 13 pA | 184 pA |

por_powerup.sp (rst_n through the top's kit buffer into the sequencer's reset pins, six level
shifters). Release is rst_n passing VDD/2; pre-release is the highest rst_n while VDDL is below
0.25 V, which must stay under 10% of VDD.

| figure (schematic) | tt 10 us | tt 100 ms | slow_cold 10 us | slow_cold 100 ms | fast_hot 10 us | fast_hot 100 ms |
|---|---|---|---|---|---|---|
| release, ms after the ramp's end | 0.01 | -39.2 | 1.53 | -10.4 | 0.0001 | -50.0 |
| VDDL / VDD at release, V | 0.588 / 1.20 | 0.358 / 0.73 | 0.489 / 1.00 | 0.442 / 0.90 | 0.645 / 1.32 | 0.322 / 0.66 |
| pre-release rst_n, mV | 39 | 11 | 49 | 18 | 27 | 559 (fails) |
| highest shifter output before release, mV | 22 | 16 | 28 | 14 | 16 | 30 |
| EN low to rst_n low / EN high to rst_n high, us | 0.74 / 0.71 | 0.7 / 0.7 | 0.98 / 0.95 | 1.0 / 0.9 | 0.65 / 0.61 | 0.7 / 0.6 |
| static current of the POR and its rst_n load, pA | 51 | 51 | 4.4 | 4.4 | 489 | 489 |

At fast_hot with the 100 ms ramp rst_n rises while VDDL is still 0.24 V (VDD 0.5 V), below the
POR's own assert level of 0.304 V: the tunnelling reference is weak at that VDD, and the
detector's hv NMOS, at ff and 70 C, already outruns it. The same run without the reset buffer
fails the same way (559 mV), with 5.1 nA of static current instead of 489 pA. The release is
still above the level shifter's floor (0.16 V at fast_hot). The case stays as a listed miss
in signoff/pending.

### level_up

Bench `level_up_switch.sp`: `in` comes from a kit sg13g2_inv_1 on VDDL whose input is driven
through 10 kOhm, `out` drives 10 fF. Delays are from `in` at VDDL/2 to `out` at VDD/2. Static
currents are averaged over 290 us with `in` held. Bench `level_up_floor.sp` steps VDDL down
from 0.45 V in 20 mV steps and reports the lowest VDDL at which both edges still arrive within
50 us. Bench `level_up_powerup.sp` ramps VDD with rst_n held low (VDDL follows at VDD/2 through
an RC) and reports the highest `out` before release.

| figure (schematic) | tt | slow_cold | fast_hot | ss 1.32 V 0 C | ff 1.0 V 70 C |
|---|---|---|---|---|---|
| delay, in falling / rising, VDDL = VDD/2, us | 0.05 / 0.28 | 0.17 / 0.95 | 0.02 / 0.13 | 0.05 / 0.27 | 0.03 / 0.31 |
| lowest VDDL that still flips within 50 us, V | 0.24 | 0.30 | 0.16 | 0.34 | 0.16 |
| delay at the POR's assert level, us | 0.6 / 1.0 (0.34 V) | 15 / 15 (0.33 V) | | 3.4 / 3.3 (0.39 V) | |
| static current from VDD, pA | 24 | 1.2 | 860 | 1.9 | 800 |
| static current from VDDL, in low / high, pA | 7.5 / 17.5 | 0.26 / 0.15 | 235 / 1045 | 1.4 / 0.17 | 181 / 924 |
| highest out with rst_n low, 10 us / 100 ms ramp, mV | 22 / 16 | 28 / 13 | 15 / 30 | | |

At tt a shifter takes 32 to 42 pA in all, so the six take about 0.25 nA and, with the POR's
36 pA, 0.34 nW of the 0.5 nW share.

### Margins

The reset must assert before VDDL falls below the level shifter's floor, and release below
the lowest VDDL that the regulator gives after a clock edge. Present design: POR thresholds from
`python3 scripts/block.py por_threshold.sp --corner C`, VDDL and its dip from vddl_reg_load.sp
(tap 3), the floor from level_up_floor.sp (unchanged cell, run at VDD/2); all schematic.

| corner | floor of level_up | POR assert | POR release | VDDL minus rising-edge dip |
|---|---|---|---|---|
| tt | 0.24 | 0.273 | 0.322 | 0.518 |
| slow_cold | 0.30 | 0.263 | 0.359 | 0.441 |
| fast_hot | 0.16 | 0.229 | 0.265 | 0.567 |

Release lies 82 to 302 mV under the working VDDL at every corner. At slow_cold the reset now
asserts 37 mV under the level shifter's floor: the detector widened five times (so that the
release falls under slow_cold's 0.45 V) moved the assert level down with it. A VDD that sags
until VDDL sits between 0.263 and 0.30 V at ss 0 C (VDD near 0.7 V, under the specification's
supply range) leaves the level shifters unable to flip while the sequencer is not in reset. Listed
(por_assert_slow_cold in signoff/pending). The crossings (ss 1.32 V 0 C, ff 1.0 V 70 C) of these
figures are in docs/notes/crossings.md.

## Failures and fixes

- **Sequencer transients stopped at clock edges.** The kit cells gave 'timestep too small'
  at the first clock or reset edge with gear of order 2. Benches that contain kit cells run
  with `maxord=1`.
- **Default gmin corrupted picoamp nodes.** ngspice's gmin of 1e-12 S appears across the
  PSP devices: 0.15 pA flowed into the regulator's tail bias node at ss 0 C and held it at
  73 mV instead of 235 mV. Every bench here sets `gmin=1e-15`.
- **Plain follower from the tap.** An hv NMOS follower would give VDDL = tap minus its Vgs,
  about 0.25 V at slow_cold even from tap 6, and the drop grows at the slow corner where VDDL
  is needed most. Fix (on paper, before any run): an error amplifier with an lv follower.
- **Regulator tail from an lv off-leak.** The tail was 37 pA at tt but about 0.1 pA at ss
  0 C, so the amplifier could not move its output and VDDL sat 50 to 100 mV low 60 ms after
  the ramp. The tail now mirrors the gate current of an lv PMOS, which spreads only about 3x
  over corners.
- **Tunnelling device wired as a leak.** The first tunnelling reference had its gate on VDD
  (pin order d g s b) and was one more off-leak. Its gate is now the reference node.
- **Compensation split 2:1.** It lifted the amplifier output to 0.65 VDD on a ramp, below
  its working point at slow_cold (0.8 VDD), and the slow tail then needed tens of
  milliseconds. The split is now about 4:1.
- **Slow recovery read as ringing.** A first step bench held the larger load for only 20 ms;
  at slow_cold VDDL was still recovering when the final value was taken and the recovery
  looked like 20 to 40% ringing. Tripling the compensation made it look worse, which showed
  the error. The step now lasts 100 ms and the compensation is unchanged.
- **Level shifter floor 0.38 V at tt.** With a 4 um limiter and 0.6 um pull-downs the
  pull-up was three times stronger than the pull-down at 0.3 V. The limiter is now 40 um long
  and the stacked pull-downs 3 um wide: floor 0.24 V at tt.
- **Level shifter slow at ss 0 C.** At VDDL 0.30 V the minimum input inverter took 83 us to
  drive the limiter gate. It is now 0.6/0.3 um.
- **POR with an lv PMOS off-leak as its reference.** At ss 0 C the pull-up was 0.3 pA and
  rst_n did not assert at all while VDDL fell to 0.05 V in 100 ms.
- **POR with an hv PMOS stack on VDDL as its pull-up.** The stack weakens as VDD falls, so in
  a 100 ms ramp at tt the reset released at VDD = 0.6 V with VDDL at 0.25 V, below the level
  shifter's floor. The reference is now gate tunnelling, whose threshold moves only about
  30 mV per 0.2 V of VDD.
- **Tunnelling current straight onto the detector node.** The gate current fell as `d` rose,
  so at ss 0 C `d` never reached the decision level. A 1:1 mirror now makes it a current
  source.
- **hv NMOS in the decision inverter.** At ss 0 C it needed `d` above 0.5 V, which lengthened
  the assertion on a falling VDDL. It is now a stacked pair of minimum lv NMOS.
- **rst_n at VDD level on the sequencer's reset pins.** The 19 lv RESET_B gates tunnelled
  528 pA at tt (5.1 nA at fast_hot) with rst_n at 1.2 V and VDDL at 0.6 V. A kit sg13g2_buf_1
  on VDDL now drives them from rst_n, so only its one input gate sees VDD level.
- **POR assert below the level shifter's floor.** At slow_cold the reset asserted at 0.29 V
  against a floor of 0.30 V. The detector is now half as wide (thresholds 30 mV higher) and
  the level shifter's pull-downs 3 um instead of 2 um.

## Open problems

- **Sequencer leakage.** The synthesised sequencer draws 4.4 nA from VDDL at tt (5.3 nW from
  VDD), above its 2.0 nW share, and 225 nA at fast_hot. Lowering VDDL does not help much
  (3.5 nA at 0.45 V). The measured table is in docs/notes/sequencer.md.
- **Release at low VDD.** The reset depends on VDDL only, as specified. In a 100 ms ramp it
  releases at VDD = 0.73 V at tt and 0.66 V at fast_hot, long before the analog blocks see
  1.0 V. At 70 C the release fails with typical as well as fast transistors: rst_n rises while
  VDDL is still under the level shifters' floor (at fast_hot from VDD = 0.5 V, see the por
  table). The POR tables run the 100 ms ramp at 70 C only at fast_hot, so no figure is given
  here for typical transistors at 70 C. Listed (por_release_fast_hot in signoff/pending). The
  whole-macro start-up run must show that the first clock edges are harmless there.
- **Slow_cold margin.** The reset asserts 31 mV above the level shifter's floor at slow_cold.
  No mismatch run has been made on either cell.
- **cap_cmim has no leakage model.** The reservoir, the compensation and the POR's coupling
  capacitors are taken as ideal.
