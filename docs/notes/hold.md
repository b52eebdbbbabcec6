# Hold stage: mirror, hold node and amplifier

The hold stage (cells/hold_core.spice, with its cells in hold_mirror.spice, hold_node.spice and
hold_amp.spice) copies the bias loop's current into the oscillator at
200:1 and keeps that copy for 120 s with the bias loop off. M0 is the loop's diode, M1L the live
copy and M1H the held copy, whose gate bn2 sits on Chold. In P1 the amplifier A1 drives current
into bn1, the far side of the tunnelling element Mc, until bn2 equals bn. In hold the same pair,
now a follower (A2), holds bn1 at bn2, so that Mc sees no voltage and bn2 keeps its charge. The
cell is three subcircuits (hold_mirror, hold_node, hold_amp), so that the stability benches can
break the programming loop at the pair's gate and the guard loop at MP2's gate.

Every figure in this note is from a schematic simulation (the four cell files with their XCW_
wire estimates); none is from the extracted layout. Block benches run as
`python3 scripts/block.py BENCH --corner C` (options as given in each table).

## Design

### Mirror

- The M0, M1L and M1H unit is an hv NMOS of 27/8 um. Its bn lies within 3.2 mV of the 20/1 um
  unit that A0's tail and the start-up copy at every corner (hold_mirror.sp at 1.47 nA a unit:
  0.345 V tt, 0.435 V slow_cold, 0.221 V fast_hot). Its 216 um2 give 0.48 mV sigma a unit, so M0 (20 in
  parallel) against M1H (10 in series) is 0.19 mV sigma.
- M1L and M1H are ten units in series from bn and bn2, with cascodes (4/1 um) from the 5/8 tap,
  so their drains sit near bn in both modes.

### Hold node

- Chold is ten cap_cmim plates of 70 by 70 um with the top plate on VSS. The kit puts 55 mOhm in
  series with the top plate, and on bn2 that resistance left the simulator about 1 fA of
  rounding noise a step. The capacitance at bn2 measured by the droop bench is 65.9 pF at
  fast_hot and 73.3 pF at tt (plates, gates and wiring).
- Mc is an lv PMOS of 0.15/500 um with source, drain and well on bn1. Near zero volts its leak
  follows the gate edge (the width), while the programming current follows the area
  (tables/tunnel_shapes.csv). Minimum width keeps the leak at 1.1 fA/mV at ff 70 C, and the
  500 um length gives 30 pA at 0.5 V and ss 0 C for the first programming.
- Md, beside Mc, is the down half of the programming element: an lv NMOS of 0.3/1.5 um with its
  gate on bn2, source and drain on bn1 and body on VSS. So only the gates of Mc and Md, hv gates
  and Chold touch bn2. A refresh that lowers the current must move bn2 down by up to 7 mV, but
  A1 can take bn1 only to 0 V, where Mc sees bn2 itself in its weak polarity (90 fA at ff 27 C,
  bn2 0.26 V). For Md bn2 above bn1 is the strong polarity; in hold it sees only the guard's
  offset, and its leak is in the droop bench's charge. From tables/tunnel_down.csv
  (`python3 scripts/tables.py --only down`, op points, bn1 at 0 V for the drive, bn1 within 1 mV
  of bn2 at the corner's bn for the leak):

  | device (bn1 0 V unless said) | Md 0.3/1.5 um | Mc 0.15/500 um |
  |---|---|---|
  | down-drive, ff 27 C, bn2 0.26 / 0.30 V, pA | 1.37 / 2.36 | 0.092 / 0.103 |
  | down-drive, tt 27 C, bn2 0.35 V, pA | 0.98 | 0.028 |
  | hold leak near 0 V, ff 70 C, fA/mV | 0.171 | 1.13 (tunnel_shapes.csv) |
  | junction into bn1, ff 70 C, bn1 0.22 V, fA | 5.6 | none (its well on bn1 is not modelled) |
  | up-drive at bn1 0.5 V, bn2 0, ss 0 C, pA | 0.006 | 29.7 |

- Chold and Mc are sized together. The drift at ff 70 C is Mc's conductance times the guard's
  offset over Chold, while the first programming at ss 0 C takes Chold times the voltage over
  Mc's current. With 64 pF the first programming is complete 0.28 s into P1 at slow_cold (below).

### Amplifier

- The tail is two of the ramp's 32/4 um reference units (2 Iosc, 294 pA), from M1L in P1 and
  from M1H in hold. One unit gave too little gm to close 64 pF within P1 at slow_cold.
- The pair is hv PMOS of 72/24 um (W/L 3, 1728 um2, 0.15 mV sigma). As a follower MP2's drain sits
  at its gate, so its Vsg must stay well above 4 UT at ff 70 C, while the tail keeps 4 UT below
  VDD at ss 0 C and 1.0 V.
- MN1 to MN4 are hv NMOS of 60/135 um (W/L 0.44, M0's current density at the 2 Iosc tail), so x1
  sits near bn2, where x2 sits in hold. 8100 um2 give 0.078 mV sigma each.
- In P1, MN2 is a diode and the program output (MN3 into the MQ1/MQ2 mirror of 50/50 um, against
  MN4) drives bn1. Otherwise MN2 mirrors MN1, and x2 is the output of a five-transistor OTA that
  drives bn1 through MG while guard is high. The guard's offset then has two contributors (the
  pair and MN1 against MN2).
- Only small devices touch bn1: the enables MQ2E, MN3E and MN4E (0.3/10 um) sit between the large
  devices and bn1, the guard switch MG is 1/1 um, and the equalising switch is two hv NMOS of
  0.3/2 um in series. The follower's output is about 0.5 GOhm, so 1 pA into bn1 is 0.5 mV of
  guard offset.
- The local logic (eq, p1b) is hv (0.5/1 um), because lv gates drew 126 pA from VDD in hold at tt.

## Results

### Programming loop (stab_prog.sp)

The loop is opened at the pair's gate (bn2p) with a Tian probe, both sides loaded as in the cell.
Its operating point is pinned by two resistors with their own AC value: bn2 to bn (10 MOhm, 1 TOhm
in AC) and bn1 a set voltage vmc above bn (10 MOhm, 1e18 Ohm in AC). The default vmc is 1 mV, which
is the loop near its final equilibrium.

| figure (schematic, vmc = 1 mV) | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin, degrees | 82.6 | 78.2 | 79.8 |
| unity-gain frequency, Hz | 5.01 | 5.54 | 5.81 |
| loop gain at 1 mHz, dB | 60.7 | 65.7 | 64.9 |
| A1's output current into the bn1 pin, pA | 0.38 | 0.60 | -0.31 |

At the end of P1, bn1 still sits well above bn2 (138 mV tt, 266 mV slow_cold, 7 mV fast_hot,
core_program.sp and core_sequence.sp below). The same bench with `--param vmc=V` (schematic; the
bench's operating point from a 200 ms transient, see below):

| corner | vmc | phase margin, degrees | unity-gain frequency, Hz |
|---|---|---|---|
| tt | 3, 10, 30, 100, 140 mV | 82.5, 82.5, 82.4, 81.5, 79.4 | 5.01 to 5.12 |
| slow_cold | 10 mV | 78.1 | 5.58 |
| slow_cold | 267 mV | 76.8 | 5.44 |
| fast_hot | 7 mV | 79.0 | 5.82 |

The bench's operating point is the end of a transient from zero (ngspice's optran), since Newton
and its stepping fall into the bias loop's zero-current state. A 50 ms transient did not settle
A1's slow inner nodes at slow_cold: linearised there, the loop showed 12.5 degrees at vmc = 10 mV,
-33 degrees at 267 mV, and 12.6 degrees at 1 mV under sign-off's method=gear (CI run of commit
09b2c38), with x1 and x2, which must sit together in P1, 86 mV apart. With 200 ms they sit within
0.1 uV and the margin is 76.8 to 78.2 degrees at every vmc; the bench now fails a run whose x1 and
x2 lie more than 5 mV apart (x1_minus_x2_mv). Sign-off's own runs of the bench (`signoff sim
signoff/sleep_timer.toml stab_prog --corner C`, method=gear, schematic cells): 82.6 degrees at tt,
78.2 at slow_cold, 79.8 at fast_hot.

### Guard loop (stab_guard.sp)

The loop is opened at MP2's gate in P4a (guard on bn1, ramp on iheld, bias loop still on). bn2 is
held at bn through 10 MOhm for the operating point and 1 GOhm in AC.

| figure (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| phase margin, degrees | 82.7 | 82.7 | 82.8 |
| unity-gain frequency, Hz | 198.6 | 165.9 | 196.9 |
| loop gain at 1 mHz, dB | 78.1 | 78.1 | 79.3 |
| systematic guard offset bn1 - bn2, uV | -3.1 | -8.0 | -15.3 |

Its operating point is also the end of a transient from zero. At slow_cold under sign-off's
method=gear, 50 ms left it unsettled and the run found no unity-gain crossing (CI run of commit
09b2c38), and 200 ms ended the P4a transient in 'timestep too small'; 120 ms settles it. Sign-off's
own runs with 120 ms (`signoff sim signoff/sleep_timer.toml stab_guard --corner C`, schematic
cells): 82.7 degrees at tt, 82.7 at slow_cold (guard offset -3.1 uV), 82.8 at fast_hot.

### Offset referred to bn2 (hold_offset.sp)

Command: `python3 scripts/block.py hold_offset.sp --corner tt --seed N`, N = 1 to 30 (the kit's
mismatch libraries, tt). offset_bn2_uv is A1's offset in P1 plus M1H against M0/200, referred to
bn2 by M1H's measured slope. The spread is about the mean; the mean is systematic and the trim
takes it.

| figure (schematic, 30 seeds, tt) | mean | sigma | 3 sigma | nominal (no seed) |
|---|---|---|---|---|
| offset_bn2_uv (A1 with the mirror) | +456 | 335 | 1006 | +444 |
| a1_offset_uv | -145 | 275 | 826 | -104 |
| mirror_uv | +601 | 180 | 539 | +548 |
| guard_offset_uv (bn1 - bn2 in hold) | +55 | 240 | 720 | -7 |

The offset at bn2 is 1.01 mV at 3 sigma, against the budget of 1.3 mV. The guard's 3 sigma,
0.72 mV, is the offset that the droop bench forces. The guard offset moves 1.01 mV per mV of
threshold in MP1 or MP2 and 1.13 mV per mV in MN1 or MN2, and 0.0001 mV per mV in the tail (a copy
of stab_guard.sp's deck at tt, P4a point, delvto altered on one device at a time).

### Droop (hold_droop.sp)

Commands: `--corner fast_hot --param case=C` and `--corner tt --temp 70 --param case=C`. The
drift is the charge that crosses every conducting path into bn2 (Mc's gate current, the hv gates,
the leak resistor) over the cell's capacitance at bn2, with abstol, chgtol and gmin at 1e-18
(the bench explains why bn2's own voltage cannot carry the figure). Case 0 forces the guard's
random offset to +3 sigma and to -3 sigma (0.72 mV) on top of its systematic one, and the worse
is kept.

Case 0 also holds Mc's n-well junction to the substrate on bn1, which neither the schematic nor
the extraction holds (Magic extracts no well diode): the kit's n-well to substrate junction of its
isolation box (ddnwpsub) stands in, sized as Mc's drawn well with its tie strip, 506 x 3.4 um. At
70 C it draws 12.3 pA out of bn1 (a scratch op run of the junction alone at 0.22 V; 0.03 pA at
27 C), against the architecture's budget of 1 pA into bn1; the guard supplies it through its
output resistance, and its offset moves by about -3 mV.

| figure (schematic, 70 C, case 0) | fast_hot, before Md and the well junction | fast_hot | tt at 70 C |
|---|---|---|---|
| capacitance at bn2, pF | 65.93 | 65.86 | 73.18 |
| bn1 - bn2 in hold, +3 / -3 sigma, mV | +0.695 / -0.756 | -2.277 / -3.725 | -2.961 / -4.413 |
| Mc's current, +3 / -3 sigma, fA | +0.784 / -0.845 | -2.525 / -4.103 | -0.491 / -0.732 |
| Md's current, +3 / -3 sigma, fA | | -0.394 / -0.657 | -0.052 / -0.079 |
| drift in 120 s (worse), mV | 1.54 | 8.86 | 1.36 |
| drift in 240 s (worse), mV | 3.08 | 18.13 | 2.77 |

The first column is the run before the down element Md and the well junction were added (and
before the divider's units became 4/5 and comparator_lo's pair wells moved to VDD); the other two
are the present bench and cells. With Md alone (no well junction) the drift at fast_hot was 1.77 mV
in 120 s and 3.55 mV in 240 s; with the junction alone (no Md), 7.60 and 15.51 mV.

The known cases, offset nulled:

| case (schematic, 70 C) | fast_hot | tt at 70 C | criterion |
|---|---|---|---|
| 1, no leak: drift in 240 s | -0.0029 mV (-0.0021 before Md) | +0.00005 mV (before Md) | under 0.1 mV: met |
| 2, 3.5 POhm on bn2: drift in 240 s | -0.239 mV | -0.247 mV (before Md) | the resistor's own charge over the measured capacitance, -0.236 and -0.247 mV, within 10%: met (+1.07%, -0.02%) |

Case 2 reads 0.24 mV, not 1.2 mV: the 100 aA figure was for 20.2 pF at 0.35 V, and here bn2
sits at 0.23 V (65 aA) on 66 pF. Its known answer uses the capacitance that the bench measures,
so the case checks the charge probe and the integration, not that measurement.

Without the well junction, the 120 s drift at fast_hot (1.54 mV) was below the 1.9 mV that 5%
of the period allows at n = 1.3 (the specification's drift row is the model's), and the 240 s drift
(3.08 mV) 2.6 times the 1.2 mV hold-droop budget. With it and the down element Md, the drift at fast_hot is 8.86 mV in
120 s and 18.1 mV in 240 s: between four and five times what 5% allows. The cause is the guard's output
resistance (about 0.25 GOhm) against the well's 12 pA; a guard that keeps bn1 on bn2 with that
load (a second gain stage, or Mc's well driven apart from its source and drain) is the fix, not
yet built. A trial with a larger pair and mirror and more plates met the old budget at fast_hot
but made the first programming overshoot (design notes, Hold).

### Clock edges in hold (hold_edges.sp)

Command: `--corner fast_hot`. The oscillator runs from iheld for six periods after P4a. The charge
through Mc is integrated from the 2nd to the 5th falling clock edge, less its quiet level.

| figure (schematic, fast_hot) | value |
|---|---|
| period, ms | 82.88 |
| charge onto bn2 a period from the edges, aC | 0.123 |
| drift from the edges in 120 s / 240 s, mV | 0.0027 / 0.0054 |
| bn1 - bn2 quiet / swing at the edges, uV | -34 / +510 to -169 |

The guard's swing at each edge is real, but it moves 0.12 aC a period onto bn2, 0.2% of the droop
at 240 s.

### First programming and residues (core_program.sp, core_sequence.sp)

core_program.sp at slow_cold: P1 runs from 0.05 to 0.55 s with the phases from bench sources.

| figure (schematic, slow_cold) | before Md | with Md |
|---|---|---|
| bn2 - bn at the end of P1, uV | -179 | -189.3 |
| its change over the last 100 ms of P1, uV | -2.2 | -6.2 |
| bn2 within 1 mV of bn from | 0.33 s (0.28 s into P1) | not read (the bench prints no such figure) |
| bn1 - bn2 at the end of P1, mV | 266 | 264.7 |
| bn2 - bn after P2, after P4a, uV | -673, -729 | -690.7, -752.1 |

The first programming from 0 V completes within P1 at slow_cold, with Md too (Md adds 6 fA of
up-drive at 0.5 V against Mc's 30 pA, and about 1 fF on bn1); the -189 uV left is A1's
systematic offset at that corner.

core_sequence.sp (bench `program` of the sign-off configuration) at the three corners:

| figure (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| bn2 - bn at the end of P1, uV | -104.6 | -177.1 | +68.3 |
| bn1 - bn2 at the end of P1, mV | 138.6 | 266.8 | 7.0 |
| program_residue: bn2 - bn after P2, uV | -419.7 | -670.2 | +15.6 |
| bn2 - bn after P4a, uV | -468.1 | -728.5 | -3.9 |
| bn1 - bn2 in hold, uV | -6.7 | -6.6 | -32.6 |
| refresh: bn2 - bn before P0, uV | -527.9 | -789.5 | -45.7 |
| refresh_residue: bn2 - bn after P2, uV | -416.7 | -667.8 | +4.2 |

With Md (same bench, fast_hot only; tt and slow_cold not rerun): bn2 - bn at the end of P1
+68.1 uV, bn1 - bn2 there 5.5 mV, program_residue +24.1 uV, after P4a +7.3 uV, refresh_residue
+15.9 uV (schematic).

program_residue and refresh_residue (30 uV) are missed at tt and slow_cold by 14 to 22 times and
met at fast_hot. Two parts make them. A1's systematic offset is -105 uV (tt) and -177 uV
(slow_cold), itself over 30 uV. The larger part is the P2 step: the loop holds bn2 in P1, so bn1
relaxes towards bn2 only as fast as Mc's own tunnelling current discharges Mc's capacitance
(seconds near zero volts at tt and ss 0 C), and P2 then takes bn1 to bn, which steps bn2 by
Cmc/Cbn2 (about 2.3e-3) of the 138 mV and 266 mV left. The first programming and the refresh
agree within 3 uV at tt and slow_cold and within 12 uV at fast_hot, so the residue is systematic,
but it changes by 0.69 mV between the corners.

### A refresh that lowers bn2 (core_sequence.sp, code2)

`python3 scripts/block.py core_sequence.sp --corner fast_hot --temp 27 --param code2=27`: ff,
bcs passives, 1.32 V, 27 C; code 16 for the first programming, code 27 from 1.0 s (hold), so the
refresh must bring bn2 down.

| figure (schematic, ff 27 C, 1.32 V) | before Md | with Md |
|---|---|---|
| bn at the refresh against the first programming, mV | -6.78 | -6.78 |
| bn2 - bn at the start of the refresh, mV | +6.55 | +6.58 |
| bn2 - bn at the end of the refresh's P1, uV | +4763 | -38.4 |
| bn2 within 0.5 mV of bn from, ms into P1 (500 ms) | never | 363 |
| bn2 - bn after P2, after P4a, uV | +5366, +5605 | +220.6, +205.5 |
| first programming: bn2 - bn at the end of P1, uV | -70.3 | -69.0 |

The residue after P2 (+221 uV) is the P2 step of Mc's and Md's capacitance: bn1 is still near
0 V at the end of P1 and P2 takes it to bn. The sequencer's P1 at ff is about 0.41 s, the bench's
0.5 s. Not run: the same at 1.2 V (the trim's supply) and the trim bench itself.

### Hold stage alone (core_a1.sp)

Command: `--corner tt`. bn is an ideal 0.345 V source from t = 0, the tail's bias a 147 pA
diode, P1 from 10 to 510 ms. bn2 ends P1 at 368.5 mV, 23.5 mV above bn, with bn1 at 20 mV (A1's
output at its low end), and stays there through hold (368.5 mV at 1.19 s). Mc charges bn2 at
3.7 V/s from 0.05 s, and x2, which must lift MN2's and MN4's gates (2 x 8100 um2) on the 294 pA
tail, rises only from 0.12 s, so the pull-down acts after bn2 has passed bn (0.14 s). The full sequences
(core_program.sp, core_sequence.sp, above) do not overshoot at any corner; this case is open.

### Mirror ratio (hold_mirror.sp)

| figure (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Iref / I(iheld) | 196.97 | 197.39 | 196.50 |
| Iref / I(ilive) | 196.94 | 197.35 | 196.48 |
| bn, mV | 345.0 | 434.8 | 220.9 |

### Hold power

The hold core draws 322.4 pA from VDD in hold at tt, 1.2 V (0.387 nW; hold_offset.sp at tt with
no seed, hold_vdd_pa, averaged from 0.90 to 0.99 s with the bias loop off). The 30 mismatch seeds
give 308 to 336 pA. No bench of this set prints the hold power of the other analog legs.

### Run times

Wall-clock times of single runs on one thread: stab_prog.sp 5 to 10 s (tt, fast_hot) and 78 to
89 s (slow_cold, where the operating point takes the 50 ms transient); stab_guard.sp 5 to 6 s and
80 s; hold_droop.sp 123 to 197 s a case; hold_offset.sp 53 to 77 s a seed; hold_edges.sp 935 s
(874 s of analysis); core_sequence.sp 59 to 93 s; core_program.sp 56 s; core_a1.sp 6 s; hold_mirror.sp 1 s.

## Not run

- The droop bench at slow_cold with 70 C (ss, 1.0 V), which sign-off would run with a row at
  70 C; the droop was run at fast_hot and at tt with 70 C.
- hold_edges.sp at tt and slow_cold, and with the kit's mismatch.
- The crossings (ss 0 C at 1.32 V, ff 70 C at 1.0 V) of any of these benches.
- The whole macro with this hold core, and every run on the extracted layout: the layout is
  being redrawn from this netlist.
- The offset at the other corners under mismatch, and the guard offset at fast_hot under
  mismatch: the droop bench forces the tt spread at both corners.
- core_program.sp at tt and fast_hot (core_sequence.sp covers the first programming there), and
  hold_mirror.sp under mismatch.
- The hold power of the divider, ramp, comparators and latch: no bench of this set prints it.
