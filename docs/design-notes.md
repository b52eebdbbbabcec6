# Design notes

Each note is a failure met in design, its cause and the fix (or why there is none yet). Figures are
schematic simulations unless a note says otherwise; the run is named in the note.

## Sizing tables

**The hv rows of the tunnelling table read ngspice's gmin.** At the default gmin of 1e-12 S the
sweep of an hv NMOS gate against its tied source, drain and body gave 4e-14 A/um2 per volt, a
straight line: four gmin paths across a 100 um2 device. With gmin 1e-18 the same sweep reads
below 2e-20 A/um2 up to 1.3 V (tables/tunnel.csv, scripts/tables.py), so hv gates on the hold
node do not tunnel at these voltages. The lv rows did not move. The hv sweep runs at abstol 1e-18,
because at 1e-21 each of its points took minutes.

## Hold stage and bias loop

**A1 as a two-stage voltage amplifier overshot the hold node.** First programming from 0 V at
tt (benches/blocks/core_a1.sp) left bn2 11 mV above bn, and the weak tunnelling direction took it
back at only 10 mV/s. Cause: A1 sat at its rail while Mc charged bn2 at 17 V/s, and its
nanoamp stages needed about 20 ms to leave saturation. Fix: A1 is now a transconductor whose
current output drives bn1 directly. bn1 settles where Mc tunnels what A1 delivers, so bn2 moves
at gm (bn - bn2) / Chold whatever Mc's curve is. Same run after the fix: no overshoot, bn2 within
0.1 mV of bn at the end of P1.

**An lv mirror in A1 gave a 20 mV systematic offset.** The lv NMOS diode sat at 60 mV while the
mirror output sat at 0.46 V (the second stage's gate), and the drain-induced shift balanced 20 mV
of input. Fix: hv mirrors of W/L 1 at the same current density as the stage they feed, so both
mirror nodes sit at one level.

**Floating input-pair tail coupled into bn2.** With A2 switched off in P1, its tail node drifted,
and the 2 pF of its 400 um2 input device on bn2 pulled bn2 by the equivalent of 0.2 pA, which A1
then fought with Mc (core_a1.sp with current probes on every device at bn2). The same coupling
turns every change of operating point of a device on bn2 between the end of P1 and hold into a
step on bn2. Fix: A1 and A2 are one amplifier. One input pair carries bn2 in every phase with a
constant tail. In P1 its second input takes bn and a program output drives current into bn1.
Otherwise the second input takes the buffer output, which guards bn1. The sequencer's p2 output
is therefore not used by the hold stage.

**A tail from the divider current starved programming at slow_cold.** The divider current is
3 pA at ss 0 C, so bn2 reached only 41 mV by the end of P1 (core_program.sp, slow_cold). Fix: the
tail is one unit of the ramp's reference line, Iosc from M1L in P1 and from M1H in hold.

**The bias start-up stuck on at fast_hot.** The start-up's sense inverter had a pull-up stronger
than its bn-driven pull-down at ff 70 C, so the start-up kept pulling Mf's gate and A0 lost
control (n1 849 mV below t7, core_program.sp at fast_hot). Fix: the pull-down is two M0 units,
whose current tracks bn at every corner, against a twin of the divider's top unit. The pull on
Mf's gate is now a long device, so it no longer drives a current spike through Mf at enable.

**Mc leaks in hold more than its area suggests.** The tunnelling table (tunnel.csv, 10 by 10 um)
gives 7.4e-14 S/um2 at small voltage, but sweeps of other shapes at tt 27 C show that the
small-voltage conductance follows the device width (overlap), not its area: 3.5e-16 A at 1 mV
for 0.5 by 20 um against 2.3e-15 A for 3.16 by 3.16 um, at equal strong-inversion current.
Mc is 0.5 by 20 um. The droop budget of 5 aA per pF still cannot be met with 20 pF and an
amplifier offset near 1 mV (about 3.5e-16 A at tt and 2e-15 A at ff 70 C). The drift rows are
the model's, which is not built yet; see signoff/pending.

**Mc's own capacitance leaves a residue after P1.** bn1 ends P1 a few millivolts above bn2
(Mc relaxes with Cmc/G, about 0.4 s near zero volts), and P2 moves bn1 to bn, which steps bn2 by
Cmc/Chold of that. core_program.sp: tt +99 uV at the end of P1, +38 uV after P2, +15 uV after
P4a; slow_cold -7 uV, -259 uV, -293 uV. The slow_cold step is ten times the 0.03 mV budget.
Not fixed yet.

## Hold

The resized hold core (cells/hold_core.spice and its cells hold_mirror, hold_node and hold_amp;
docs/notes/hold.md). Schematic block benches,
`python3 scripts/block.py BENCH --corner C`; the run is named in each note.

**The 18/4 um mirror unit left 1.36 mV of offset at bn2 at 3 sigma** (hold_offset.sp, 30 seeds,
tt), against the 1.3 mV budget. Cause: 72 um2 a unit, 0.31 mV sigma measured. Fix: 27/8 um
units (216 um2), whose bn stays within 3.2 mV of the 20/1 um unit that A0's tail and the start-up
copy. Same bench after the fix: 1.01 mV at 3 sigma, the mirror's part 0.18 mV sigma.

**Chold's top plate on bn2 made mV of drift with no leak.** The kit puts 55 mOhm in series with
the top plate, which left about 1 fA of rounding noise a step at bn2. Fix: the plates turned over,
top plate on VSS. The droop bench puts the rest on Mc's gate resistance (0.02 Ohm) and takes its
figure from the charge through the conducting paths, with 1 nF of ideal capacitance holding the
point: bn2's own voltage moved -3.0 to -3.6 mV in 240 s in every case, leak or none.

**A wide pair gave the follower a 3.4 mV guard offset at ff 70 C.** Cause: at W/L 100 MP2's Vsg
was 66 mV, and its drain sits at its gate in the follower. W/L 10 gave 0.14 V and +0.49 mV. Fix:
72/24 um (W/L 3).

**x1 and x2 sat 80 mV apart** (W/L 1 NMOS mirror, -0.2 mV of guard offset at ff 70 C). Fix: W/L
0.44, M0's current density at the 2 Iosc tail. The area went from 4050 to 8100 um2 for the
guard's random offset, but the 30 seeds give 0.24 mV sigma against 0.26 mV before: the pair and
not the mirror carries most of it.

**MQ2's drain on bn1 put 1.8 pA into bn1 at ff 70 C** (+0.59 mV of guard offset, hold_offset.sp),
since the follower's output is about 0.5 GOhm. Fix: only the 0.3/10 um enables, the 1/1 um guard
switch and the 0.3/2 um equaliser touch bn1.

**The lv local logic drew 126 pA from VDD in hold at tt** (hold_offset.sp, hold_vdd_pa), mostly
the inverter's off leakage and gate current. Fix: hv gates. The whole hold core now draws 322 pA
in hold at tt (0.39 nW).

**One tail unit could not close 64 pF within P1 at slow_cold.** Fix: two units (2 Iosc). The
first programming from 0 V at slow_cold is then within 1 mV of bn 0.28 s into P1 and moves
2.2 uV in its last 100 ms (core_program.sp).

**Mc of 0.5/20 um leaked 2.1 fA per mV at ff 70 C** (tables/tunnel_shapes.csv), against 20.2 pF.
Cause: near zero volts the leak follows the gate edge (the width), while the programming current
follows the area. Fix: 0.15/500 um, 1.1 fA/mV at ff 70 C and 30 pA at 0.5 V and ss 0 C (4.8 pA
for 0.5/20 um), with ten plates (64 pF) for the drift.

**The stability benches found no crossover** (stab_prog.sp and stab_guard.sp, first runs). Causes:
the bias loop's operating point fell into its zero-current state (as in stab_bias.sp), and bn1 and
bn2, fixed at DC only by femtosiemens, were left where the transient that finds the operating point
ended (bn2 0.59 V at tt with gmin 1e-12, 394 mV below bn at slow_cold in stab_prog, 234 mV below
bn in stab_guard). Fix: the 50 ms transient for the operating point, gmin 1e-18, and resistors
with an AC value of their own that pin bn2 (and in stab_prog bn1) for the operating point and open
for the AC runs. Margins 78 to 83 degrees at the three corners.

**core_program.sp stopped at the fall of en at slow_cold** ('timestep too small' at 0.850 s,
trouble with node p1). Fix: backward Euler (maxord 1), as the other core benches.

**Not fixed: droop over 240 s at fast_hot.** hold_droop.sp, ff 70 C, guard offset forced to
3 sigma (0.72 mV): 1.54 mV in 120 s (within the 5% of the period that the drift row allows,
1.9 mV at n = 1.3) and 3.08 mV in 240 s, against the 1.2 mV budget and the 240 s stretch row.
Cause: Mc's 1.13 fA/mV times 0.75 mV over 65.9 pF. The guard offset moves 1.01 mV per mV of
threshold in MP1 or MP2 and 1.13 mV per mV in MN1 or MN2 (stab_guard.sp's P4a point at tt with
delvto altered on each device in turn), so the mirror carries about as much as the pair. The
budget needs the guard's sigma times 65.9 pF over Chold under about 0.09 mV. A trial in a scratch
copy of the cells (not applied): the pair at 144/48 um, MN1 to MN4 each as four 60/135 um units
(two in series, two in parallel, W/L 0.44 kept) and fourteen plates (82.9 pF) gave 0.100 mV
sigma of guard offset (hold_offset.sp, 30 seeds, tt) and, with 0.30 mV forced, 0.50 mV in 120 s
and 0.99 mV in 240 s at fast_hot (hold_droop.sp), which meets the budget. But A1's internal nodes,
now loaded by four times the mirror gates, fell behind bn2 in P1: bn2 ended P1 19 mV above bn at
tt (hold_offset.sp, mean of 30 seeds) and 10 mV above at slow_cold (core_program.sp, which then
stopped at the guard edge), and a tail of four units still left 7 mV at tt. Proposed: those sizes
with a programming amplifier whose mirror nodes are not the large matched devices (a cascoded or
separately biased output stage driving bn1), to be designed and run on the same benches; or the
240 s stretch row and the budget left unmet at fast_hot with this figure.

**Not fixed: programming residue at tt and slow_cold.** core_sequence.sp: bn2 - bn after P2 is
-420 uV (tt), -670 uV (slow_cold) and +16 uV (fast_hot), the refresh the same within 12 uV,
against 30 uV. Causes: A1's systematic offset (-105, -177, +68 uV at the end of P1), and the P2
step. The loop holds bn2 in P1, so bn1 relaxes towards bn2 only as Mc's tunnelling current
discharges Mc's own capacitance (seconds near zero volts at tt and ss 0 C): bn1 is still 139 mV
(tt), 267 mV (slow_cold) and 7 mV (fast_hot) above bn2 at the end of P1, and P2 takes it to bn,
which steps bn2 by about 2.3e-3 of that. Proposed, not applied: P2 equalises bn1 to bn2 through
the guard instead of to bn, which removes the step only when bn1 is near bn2, so with it a last P1
cycle in which A1 drives bn1 towards bn2 within a few mV; and a smaller systematic A1 offset (the
drains of MN1 and MN3, MN2 and MN4, MQ1 and MQ2 at matching voltages).

**The programming loop's margin at slow_cold seemed to depend on bn1 - bn2; it was the bench.**
stab_prog.sp at slow_cold gave 78.2 degrees with bn1 pinned 1 mV above bn, 12.5 degrees at 10 mV
and -33 degrees at 267 mV, and sign-off's run (method=gear) gave 12.6 degrees at 1 mV; stab_guard
found no unity-gain crossing there. Cause: the operating point is the end of a 50 ms transient
from zero (optran), and at slow_cold A1's slow inner nodes had not settled (x1 and x2, together in
P1, were 86 mV apart), so the loop was linearised off its point. Fix: 200 ms for stab_prog (76.8 to
78.2 degrees at 1, 10 and 267 mV; the run now fails if x1 and x2 lie over 5 mV apart) and 120 ms
for stab_guard (82.7 degrees; 200 ms ended its P4a transient in 'timestep too small'), with their
minutes raised to 15 and 12 (docs/notes/hold.md).

**Mc's n-well leaks about 12 pA out of bn1 at 70 C.** Mc sits in its own n-well on bn1 (506 x
3.4 um drawn), and that well's junction to the substrate is in neither the schematic nor the
extraction. With the kit's n-well to substrate junction (ddnwpsub) standing in, it draws 12.3 pA
at 70 C and 0.03 pA at 27 C, twelve times the architecture's 1 pA budget into bn1. The guard
supplies it through about 0.25 GOhm, so its offset moves by about -3 mV, and the droop at fast_hot
becomes 7.60 mV in 120 s and 15.5 mV in 240 s (hold_droop.sp, case 0, schematic, the junction now
in the bench; 1.54 and 3.08 mV without it; 8.86 and 18.1 mV with the down element Md as well). Cause: the guard was sized for the picoamp enables on
bn1, not for a well. Fix, not yet built: a guard whose output holds bn1 on bn2 under tens of
picoamps (a second gain stage lowers its output resistance a hundredfold), or Mc's well on a node
of its own, driven apart from its source and drain. Until then the drift rows stay unmet.

**Open: core_a1.sp overshoots by 23.5 mV at tt.** With bn an ideal source from t = 0, bn2 passes
bn while x2 is still lifting MN2's and MN4's 16200 um2 of gate on the 294 pA tail, and ends P1 at
bn + 23.5 mV with A1's output at its low end. The full sequences do not overshoot.

**A refresh could not move bn2 down far enough at fast_hot.** The trim bench at fast_hot
(CI run of commit 09b2c38; trim at 27 C, 1.2 V, extracted hold core, sequencer co-simulated)
found 82.13 ms at mid code, chose code 27, and measured 84.43 ms in the first hold period after the
refresh: -15.57% against 1.5%, where tt (+0.71%) and slow_cold (+0.82%, code 6) met it. Cause: a
higher code lowers the current, so the refresh must bring bn2 down by about 7 mV; A1 can pull bn1
only to 0 V, so Mc sees bn2 itself (0.26 to 0.30 V at ff 27 C) in its weak polarity and tunnels
90 fA (tables/tunnel_down.csv), 0.55 mV a P1 on 66 pF. Reproduced on the schematic:
`python3 scripts/block.py core_sequence.sp --corner fast_hot --temp 27 --param code2=27` (1.32 V;
code 16, then code 27 from the hold before the refresh): bn moves -6.78 mV, bn2 starts the refresh
6.55 mV above it and ends its P1 4.76 mV above (+5.37 mV after P2).
Fix: a down element Md beside Mc in cells/hold_node.spice, an lv NMOS with its gate on bn2,
source and drain on bn1 and body on VSS, for which bn2 above bn1 is the strong polarity. It is part
of the programming element: in hold the guard holds bn1 at bn2, so it leaks only with the guard's
offset, like Mc. Sized from tables/tunnel_down.csv (`python3 scripts/tables.py --only down`, op
points, kit models): the down-drive with bn1 at 0 V against the leak near zero volts at ff 70 C.
Near zero volts a narrow NMOS leaks more per unit of drive (0.15/1 um: 0.96 pA at bn2 0.26 V, ff
27 C, for 0.171 fA/mV), and the drive grows with length faster than the leak only up to about
1.5 um. 0.3/1.5 um gives 1.37 pA at 0.26 V and 2.36 pA at 0.30 V (ff 27 C), 0.98 pA at 0.35 V (tt
27 C), for 0.171 fA/mV at ff 70 C against Mc's 1.13; its junction puts 5.6 fA into bn1 at ff 70 C.
0.15/1.5 um (0.346 fA/mV) would put the droop over 1.9 mV by the table's estimate. After the fix,
the same run: bn2 ends the refresh's P1 38 uV below bn and is within 0.5 mV of bn from 363 ms into
the bench's 500 ms P1 (the sequencer's P1 at ff is about 0.41 s); +221 uV after P2 (the P2 step of
Mc and Md, bn1 still near 0 V at the end of P1). hold_droop.sp at fast_hot, case 0: 1.77 mV in 120 s
(1.54 before; the drift row allows 1.9), 3.55 mV in 240 s (3.08 before), Md's current +0.12 /
-0.13 fA against Mc's +0.78 / -0.85 fA. core_program.sp at slow_cold and the other runs: docs/notes/hold.md.
The trim bench at fast_hot with Md (`signoff sim signoff/sleep_timer.toml trim --corner fast_hot
--samples 0`, extracted hold core, sequencer co-simulated): mid period 81.50 ms, code 28, 98.28 ms
after the refresh, -1.72% against 1.5% (attempt 1 of this row; -15.57% before). The law predicts
100.14 ms at code 28. Left: the refresh's P2 step on bn2 (its residue, +221 uV on the schematic and
larger on the extraction, where the program residue at fast_hot was +257 uV in the CI run of
commit 09b2c38: about 0.7% of current or more) and A0's offset changing with the code (bias_code.sp
at fast_hot: -1.55% at code 16, -1.77% at code 31). The residue is the next thing to mend
(program_residue).

## Bias loop

**The start-up stayed half on at code 31 and fast_hot.** stab_bias at fast_hot, code 31, found no
regulating operating point, and a bias_start run at that code settled with n1 20.7 mV below t7
(12% more current than R(31) sets) and the start-up's sense node sx at 0.47 V. Cause: sx is pulled
up by a twin of the divider unit, about 3 nA at ff 70 C with its drain low, and pulled down by two
M0 units, only 2.8 nA at the lowest Iref (code 31, bcs resistors), so the start-up kept pulling
Mf's gate against A0's 2.8 nA tail. Fix: the pull-down carries four M0 units of current (5.6 nA):
sx sits at 38 mV and the offset is 3.3 mV, as at code 16. Built as 80 um of width at L = 1 um it
doubled sx's capacitance and slowed the start at slow_cold from 6.9 to 9.7 ms; at half the width
and L = 0.5 um, in two fingers round one drain, it takes 6.4 ms.

**The bias loop's operating point is not found by Newton at slow_cold.** Gmin and source stepping
fail, and ngspice's transient fallback (10 us by default) ends on the off state, with bn near
20 mV. Operating points taken from .nodeset lines of a settled transient also failed there, since
the resistor models' internal nodes start at zero. stab_bias lets the fallback run for 50 ms from
zero at the full supply (optran), which reaches the working point at every corner.

**The code-6 period error at ss 0 C is not the bias loop.** trimmed at slow_cold (0 C) gave -20.1%
and -13.6% with code 6. bias_code.sp (new block bench, schematic) puts the live current within
-0.83 to -0.88% of Vr/R(k) at codes 0, 6, 16 and 31 at ss 0 C, 1.0 and 1.32 V (A0's offset; the
start-up off), and a co-simulated run at slow_cold (scratch copy of macro.sp, schematic core) has
the same bn as the block bench at codes 6 and 16. Its ramp turns at 343 mV in place of t2
(249 mV) at code 6: comparator_lo's tail boost drags the t2 tap up by 80 mV through the pair's
bootstrapped gate before it trips (77.8 ms against 95.3 ms from the law and the code-16 period).
Not fixed here: it is comparator_lo's (docs/notes/bias.md, signoff/pending).

**bias_start missed 10 ms at slow_cold with the extracted hold core (12.44 ms).** Not the
start-up: bn is up within 0.1 ms of the enable. The current follows t7 while the divider (3 pA at
ss 0 C) recovers from a kick on t5: the extraction couples bn to t5 with 54 fF, so the wake's
300 mV step on bn lifts t5 by 85 mV. Without that capacitor (diagnostic copy of the extraction)
the wake took 6.68 ms and power-up 10.04 ms. Fix: divider units 4/5 in place of 4/10, twice the
current on half the gate area: 5.83 ms at slow_cold (`signoff sim` bias_start), 0.18 and 0.020 ms
at tt and fast_hot (block bench with the extracted netlist). The planted fault
startup_sense_on_bn on a scratch copy gives 18.09 ms: caught. Open: the t5 route in the hold
core's layout.

**stab_bias gave no figure in 20 minutes at tt and fast_hot with the extracted core.** Cause: the
Gear method that sign-off sets for every deck; the 50 ms optran ran past 8 minutes at tt where
trap takes about a minute (block run with the extracted netlist). Fix: method=trap in the bench's
options; the operating point is the same optran's.

**stab_bias read about 137 degrees of phase margin where the bias loop has 47 to 52.** Cause: the
bench's double injection took Ti = -i(vprobe) / (1 - i(vprobe)). Of the injected current,
i(vprobe) flows into A0's output and the rest into Mf's gate, and Ti is their ratio with a plus
sign; with the minus sign (Tv Ti - 1) / (Tv + Ti + 2) is not the loop gain. The formula had no
known-answer test, so the wrong margins stood in the README and the notes, and the row could not
have seen the loop lose its margin. Fix: the sign, and tests/test_loop_gain.py, which runs the
bench's own lines on a loop of known gain with a loaded break (with the old sign it missed the
exact loop gain by a factor of about 1e9 at its worst point). `signoff sim` at code 31 (commit
0d6c355, extracted core): 49.3 / 51.8 / 47.4 degrees at tt / slow_cold / fast_hot; the crossings
48.4 to 51.5 (schematic). The row holds by 2.4 degrees at fast_hot; the circuit is unchanged.

## Oscillator

The ramp, comparator and latch notes, each with cause and fix, are in docs/notes/oscillator.md;
in short (all schematic simulations, block benches named there):

- Comparators at Iosc alone needed 0.4 to 0.9 ms: a sense pair boosts the tail near the
  crossing, and a clamp parks o1 just short of the second-stage trip.
- **Comparator random offset was 5.7 and 4.2 mV at 3 sigma.** Cause: pairs of 30 and 24 um2.
  Fix: pairs of 440 um2 (hi) and 120 um2 (lo), mirrors of 200 and 240 um2; 30 mismatch seeds at
  tt give 1.91 and 2.56 mV at 3 sigma (comparator_*_ramp.sp, trip_mv). The ramp input grows to
  0.50 and 0.23 pF, steady within 0.036 pF over corners and crossings; C1's plates shrink to keep
  12.5 pF.
- **A big mirror tripped comparator_hi 35 to 50 mV early.** Cause: the tail boost rose faster than
  a 450 um2 mirror gate could follow (also with long-channel chain mirrors or a bleed on the chain
  input). Fix: 200 um2 mirror, short-channel chain. comparator_lo tripped 6 ms early at ss 0 C
  1.32 V for the same reason; two tail units fix it.
- **The reference cascode left saturation at fast_hot; tc spread 0.23 ms.** Causes: 0.5 um
  cascodes whose drains at different voltages moved Vx by DIBL, no copy of the switch drop in the
  reference, too little NMOS Vgs for Vx at fast_hot, and fractional copies (series stacks,
  scaled devices) that moved 0.5 to 1% with corner. Fix: equal parallel units everywhere,
  16 um cascodes, switch copies, NMOS unit 1/80. Ratios within 0.2% at every corner; tc spread
  0.038 ms (oscillator_period.sp).
- **Hold power 1.147 nA.** Fix: cbias_lo, dummy and bias branches at Iosc/4 from parallel units;
  comparator boost held off for 25 ms after each trip; smaller idle currents. 0.791 nA at tt.
- **Spurious clock edge at power-up.** Cause: unbiased comparator_hi held s high for up to 40 ms
  while r already armed the latch. Arming by r with s low deadlocked. Fix: armed once s has been
  seen low after reset.
- **'timestep too small' at comparator events with gear order 2.** Cause found in one case: the
  cbias_lo switch copies as single 0.3/40 um devices in strong inversion, past the model's 10 um;
  four 0.3/10 um in series fix that case. With steps over 50 us the oscillator still stops at a
  trip; model switches, rshunt, KLU and itl4 did not help. Settled: maxstep 50 us, chgtol 1e-16,
  trtol default, checked against a tight run (0.003%). Points per crossing 1262 to 1454 before,
  527 to 557 after; 89 before, 63 to 66 CPU-s per simulated second after.
- **comparator_lo dragged t2 up by 76 to 86 mV before it tripped at ss 0 C; the period was 19%
  short.** Cause: the pair's n-wells on the tail, so the t2 side's gate capacitance rode on the
  tail as the boost raised it, and the divider's picoamps could not hold the tap; the drag fed the
  boost (regenerative). Tried first in the macro: a divider of twice the current, still 344 mV.
  Fix: the wells on VDD. comparator_taps.sp and oscillator_taps.sp at slow_cold, codes 6 and 16
  (Iosc 140 and 113 pA), schematic: drag 78.9 / 76.1 mV to 0.00 mV, trip 84 mV early to 1.3 to
  1.6 mV past t2, periods 79.19 / 98.13 ms to 97.54 / 121.08 ms. tc falls from 0.920 to 0.498 ms
  at tt (oscillator_period.sp; 0.524 and 0.491 at slow_cold and fast_hot). comparator_lo_ramp.sp
  now steps at most 50 us (with 100 us the new cell stopped at slow_cold); its delays are 81.5 /
  92.8 / 88.1 us and 112.8 us at ff 70 C 1.0 V (110.3 before). docs/notes/oscillator.md.
- Open: tc is 0.50 ms a period since the well fix (0.92 before; mostly the turnaround charge of the longer cascodes), trimmed; t6 carries
  0.47 pF of comparator_hi; the whole macro has not been run with these cells.

## Sequencer and VDDL domain

- The kit's PSP lv models stop a transient of the synthesised sequencer with NaN node voltages at
  random clock and reset edges (gate current, swigate = 1). The sequencer's own logic runs use a
  copy of the models with that switch off; its leakage runs use the kit's models without edges.
- At reltol 1e-4, flip-flops flipped with the clock low, which is numerical: the sequencer's
  benches with edges run at reltol 1e-5.
- The timer's 1 us clock edge let flip-flops sample apart with the binary counter: two clock
  buffers gave 5 ns edges. With the LFSR, whose next values are one gate from the flip-flops, one
  buffer remains; the transistor logic runs at tt 0.53 V and slow_cold 0.45 V pass with it
  (docs/notes/sequencer.md).
- **Hold power: the sequencer's leakage took most of the 6 nW.** Cause: every kit cell leaks
  at VDDL in hold, flip-flops most (one sg13g2_dfrbpq_1 and each small gate measured at VDDL by
  sequencer_cells.sp), and VDDL is a follower from VDD, so the power is I(VDDL) times VDD.
  Attempts, each a leakage run of the synthesised sequencer in P4 at tt (sequencer_leak.sp,
  schematic, kit cell SPICE; docs/notes/sequencer.md):
  1. As landed: 19 flip-flops, binary counter, two clock buffers, any kit cell, VDDL 0.60 V:
     4.7 nA (5.6 nW); the whole macro drew 8.31 nW at tt.
  2. Fewer cells: wake decoded from the state, one synchroniser stage (the request is used a
     100 ms clock period after it is sampled), an 11-bit LFSR cleared by the phase decode,
     p2 and held dropped, one clock buffer, only the smallest inverting kit cells: 17
     flip-flops, 47 cells. At VDDL 0.60 V: 3.58 nA (leak-tt-0.6-lo-18), 24% less.
  3. Lower VDDL: tap 3 (3/8 VDD) with an offset of nUT ln 10 in the regulator's pair, so
     slow_cold keeps 0.45 V for the refresh catch: VDDL 0.53 V at tt, 3.29 nA (3.95 nW,
     leak-tt-0.53-lo-18). The hold power row is judged on the whole macro (`whole.power_nw`);
     the sequencer alone is still about twice the architecture's 2.0 nW share.
- **POR released too late for tap 3 at slow_cold.** With the detector sized for VDD/2, release
  (0.43 V at ss 0 C) sat above a VDDL of 0.45 V less its dip. Fix: detector 5x wider; release
  0.359 V at slow_cold (por_threshold.sp). Its cost: the assert level fell to 0.263 V at
  slow_cold, under the level shifter's 0.30 V floor (listed, por_assert_slow_cold), and at
  fast_hot with a 100 ms ramp rst_n still rises while VDDL is under the shifters' floor
  (por_powerup.sp, 558 mV; listed, por_release_fast_hot). docs/notes/vddl.md.

## Simulation of the whole macro

**'Timestep too small' at switching events.** Whole-macro and block transients stopped at
supply ramps, the reset release, comparator trips and phase changes. With `set ngdebug` the node
voltages are NaN. In the oscillator bench the fault follows the kit's impact-ionisation branch
(swimpact = 1): with that switch off in a copy of the models, gear at 1 ms steps ran clean and
gave the same period (102.138 ms) as the tight run, while every solver option only moved the
failing event. The benches use the kit's models as they are, with backward Euler (gear,
maxord = 1), chgtol 1e-16 and 100 us steps, which ran clean where gear did not.

**The whole-macro transient is far slower than budgeted.** A 3-minute run was budgeted (R4).
The sequencer's 968 transistors cost about 5 ms per Newton iteration, about two thirds of the
macro's, and backward Euler needs about three times the steps of gear at each edge. One whole run
at tt (1.3 s) took 62.7 minutes (R4). Open: trim, trimmed and supply need 2.4 to 2.6 s each and
do not fit in CI.

**The whole macro stopped at the first falling clock edge of hold.** Three whole runs at tt
(VDD ramps of 10 us, 1 ms and 100 ms) reached READY and then stopped with 'timestep too small'
52 ms after the first hold edge, with NaN at a node of the trim string. A copy of the bias loop,
hold stage and ramp with the loop switched off and fast edges nearby ran clean, so the string is
where the NaN showed, not where it began; the sequencer's lv gate-current NaN (docs/notes/sequencer.md,
F1) is the likely source. After wire capacitances were added to every internal net, the same
deck ran through to 1.3 s (period 104.84 ms, READY 0.813 s), and a copy with gmin 1e-15 gave the
same figures; copies with other solver options were stopped unfinished once it had. No fix is
made at the cause: a change of netlist or options can move the failing event again. In the
signoff run of CI the deck finished at tt (57 minutes) and at fast_hot (74 minutes: period
81.55 ms, READY 0.641 s), and stopped at slow_cold at 0.10 s with 'timestep too small' (trouble
reported at the REFRESH pin's node; the first clock edge there is due near 0.09 s); startup and function_every_corner stay pending
for slow_cold.

**`whole` with gear of order 2 stopped at the reset release at slow_cold.** With the options of
the co-simulated deck of then (gear order 2, reltol 1e-4, abstol 1e-15, chgtol 1e-15, maxstep 200 us)
the present netlist stopped at 2.33 ms with 'timestep too small'; with `set ngdebug` every node
is NaN at the failing step (the first one listed is the pin EN, hence 'trouble with node en').
The last accepted points (`.save all`) put the step at the POR decision: the detector node d
falling through 0.5 V and `valid` just leaving 0 V, crossed in one 200 us step, after which
the resistor models of the bias string report voltages beyond their vmax (Newton running
away). Blocks out one at a time: without the sequencer (sleep_timer_core, its outputs tied low)
it stops at the same event (2.28 ms); with the lv models' gate current off (swigate = 0, a copy
of the models) at 2.40 ms; with maxstep 20 us it ran through to 0.11 s. The event is also
sensitive to the step history: the same deck with a `stop when time > 2.5m` breakpoint ran past
it. Cause, as far as these runs show: a step of maxstep length across the POR's regenerative
decision, from which Newton runs away to NaN (the OSDI device models limit no voltage steps). Not fixed: `whole` keeps
backward Euler (maxord 1, maxstep 1 ms), which ran the present netlist at slow_cold through the
first 0.3 s (801 CPU-s, 23970 of 50244 points rejected); the earlier stop at 0.10 s did not
recur. Runs: benches/whole.sp with model.ngspice.corner_header("slow_cold") in place of
signoff's header, run in batch with the options named (schematic; scratch decks, not kept).

**`whole` took 57 to 76 minutes a corner, and CI ran past its 7200 s.** The deck started behind
the 28 co-simulated runs of trim, trimmed and supply (signoff queues runs row by row), so its
slow_cold and fast_hot runs set the end of the CI run. Cause of its slowness: at chgtol 1e-16
backward Euler spent about 2,400 time points of 10 to 30 ps on each hv logic edge, 1,197 of them
within 30 ns of the first hold edge at tt, where ramp's dirb, the latch and the sequencer's
flip-flops switch (a scratch copy of the deck, schematic hold core, `.save all` from 0.1799 to
0.1803 s); between edges its steps reach 1 ms. Gear of order 2 stopped with 'timestep too small'
at 1 ms steps (tt, 29.2 ms), 100 us (tt, 38.9 ms) and 50 us (fast_hot, 11.8 ms; with 10 pF on each
pin, 0.145 s), the Newton runaway across a trip above; at 20 us with 10 pF on each pin it ran tt
and slow_cold (101.54 ms and 124.22 ms, 23 and 27 minutes) but fast_hot had not finished after 65
minutes. trtol 30 stopped backward Euler at 28.3 ms at tt. Fix: chgtol 1e-15, still backward
Euler (`signoff sim signoff/sleep_timer.toml whole --corner C`, extracted hold core, a few runs
beside each other on the 8 cores):

| corner | chgtol 1e-16 | chgtol 1e-15 |
|---|---|---|
| tt | 101.831 ms, READY 0.78650 s, 5.528 nW, 76 min in CI (earlier layout) | 101.87 ms, 0.78649 s, 5.540 nW; 2169 CPU-s, 36 min |
| slow_cold | 124.26 ms, READY 0.942 s (earlier layout and netlist) | 124.17 ms, 0.94199 s; 2055 CPU-s, 34 min |
| fast_hot | 82.07 ms, READY 0.639 s (CI run of commit 33a5cb4) | 82.065 ms, 0.63911 s; 1892 CPU-s, 32 min (earlier layout) |

**The co-simulated trim check stopped on a time reversal at slow_cold.** `signoff sim
signoff/sleep_timer.toml trimmed --corner slow_cold --at vdd=1.0 --at temp=0` found the code
(mid period 124.853 ms, code 6) and then stopped 74.7 ms into its second run: 'Error: time
reversal (0.07466722879->0.07466722823) in Icarus Shim VPI!'. Cause: d_cosim steps Icarus when a
time point has converged; ngspice then rejected that point and retried 0.56 ns earlier, and
Icarus cannot step back. The shim prints the line as an error, and model/session.py fails a run
on any line that starts with 'error'. The batch deck (benches/cosim/macro.sp, slow_cold) printed
three such lines, at 92.2 ms, 917.6 ms and 1037.9 ms, at clock and phase edges, and ran to the
end. With `irreversible=0` on the d_cosim model the line went away, but the first 0.12 s took
1514 accepted points against 3714, which suggests that the logic is no longer stepped at all:
not a fix. Open; see docs/notes/simulation.md.

**A supply step in one time point stopped `supply` at fast_hot.** The CI run of commit 09b2c38
stopped at 0.900 s. `signoff sim signoff/sleep_timer.toml supply --corner fast_hot --samples 0 -j 1`
stopped the same way, at 0.90002 s: the first time point after the run was stopped at 0.9 s, where
model/supply.py raised VDD from 1.0 to 1.32 V by changing a DC source (`alter vstep`) between two
steps of the run. A scratch copy of that run's deck (`.save all`, the same stops, `set ngdebug`)
shows VDD still at 1.0 V at the last accepted point and every node NaN at the first try after the
change ('node en is nan'). A source changed between two time points gives the integrator no
breakpoint and no history: everything on VDD had to move 0.32 V in one step, and Newton ran to
NaN; at tt and slow_cold the first try had converged. Fix, in the bench: VDD follows the changed
source through a first-order filter of 1 ms (model/macro.py, SUPPLY_TAU_S), as a regulator's
output moves, and the refresh comes 10 ms (ten time constants) later. The same command then ran
through: change_pct +0.3318% (low 82.288 ms, high 82.561 ms) with the old options, and +0.3153%
(low 82.4032 ms, high 82.6630 ms; 833 CPU-s) with the options below (schematic hold core, as
signoff gives this bench; see Sign-off with the extracted hold core).

**A 200 us step across a comparator_lo trip stopped `trimmed` at tt, 0 C, 1.32 V.** `signoff sim
signoff/sleep_timer.toml trimmed --corner tt --at vdd=1.32 --at temp=0 --samples 0 -j 1` found
code 15 at 27 C, 1.2 V (mid period 102.7066 ms) and then stopped 0.323622 s into the run at 0 C,
1.32 V, as CI did. A scratch copy of that run's deck (`.save all`, the same stops every 0.1 s,
`set ngdebug`): every node NaN; the last twenty accepted points are 200 us apart, the maximum,
while the ramp falls toward t2 (2.2 mV above it at the last point) and comparator_lo's
o1 speeds up (0.359, 0.368, 0.386 V at the last three points), so the next step was tried across
the trip. The two earlier low trips of that run also reached o1's rise in 200 us steps (o1 at
0.379 V); there the next step was cut to 83 us and they ran through. Here the first try ran to
NaN, and ngspice starts a retried step from the last Newton iterate (the OSDI models have no
predictor of their own), so every shorter step failed too. Why the steps were still 200 us: o1
carries a few fF, so its charge moves by about 1e-16 C, under chgtol = 1e-15, and the truncation
error test does not see it. With swimpact = 0 in a copy of the models (diagnosis only) the same
deck ran past 0.4 s, which points at the kit's impact-ionisation branch as where the iterate
overflows, as in the oscillator bench (above); not proven, since that copy also changes the history. Nothing in the circuit is wrong at the trip; the answer is an
option. Runs of that second run alone (code 15, tt, 0 C, 1.32 V, the bench's own netlist with the
schematic hold core; build/scratch driver of model/macro.py), first hold period and READY:

| options | period, ms | READY, s | CPU s |
|---|---|---|---|
| chgtol 1e-16, maxstep 200 us | 100.6625 | 0.769032 | 314 |
| chgtol 1e-17, maxstep 200 us | 100.6627 | 0.769032 | 438 |
| chgtol 1e-16, maxstep 50 us | 100.8492 | 0.769019 | 421 |
| tight: reltol 5e-5, chgtol 1e-17, maxstep 50 us | 100.8503 | 0.769018 | 609 |

chgtol 1e-16 runs the trip and moves no figure (1e-17 gives the same, and the trim step at 27 C,
1.2 V gave 102.7069 ms against 102.7066 ms at 1e-15), but at 200 us the period is 0.19% short of
the tight run, outside the 0.05% that a new option set must meet. At 50 us it is within 0.001%
and READY within 1 us. The co-simulated decks (model/macro.py, benches/cosim/macro.sp) now take
chgtol 1e-16 and a 50 us maximum step: 34% more CPU time in this run, 88% for supply at
fast_hot. The old 200 us step made every co-simulated period about 0.17% short: the trim step at tt, 27 C, 1.2 V gives 102.8811 ms against
102.7066 ms. With these options the command that stopped ends with code 15 (mid period
102.8811 ms at 27 C, 1.2 V), period 100.8492 ms and error +0.8492% at 0 C, 1.32 V (867 CPU-s for
both runs). The same command's deck at tt (supply, `signoff sim ... supply --corner tt`) keeps
its CI figure: change_pct -0.0211% against -0.031% (low period 102.8897 ms, about 0.17% above
the old options' as above). With the hold core's extraction in place of its schematic (a scratch
netlist: signoff's, with Magic's hold_core.spice from a deck bench), the second run of trimmed
(code 15, tt, 0 C, 1.32 V, present options) also runs through: 99.8547 ms, READY 0.768439 s.
Neither cause lies in the hold core or the bias loop.

**With the extracted hold core, supply at fast_hot stopped at the refresh request.** The same
scratch netlist in model/supply.py at fast_hot (present options, filtered supply step) stopped at
0.811005 s, 5 us after `alter vref dc=0` ended the 1 ms refresh request at a stop (0.811 s): the
REFRESH pin's source is changed between two time points, as VDD was. With the schematic core the
same two changes ran through at every corner, here and in CI. Not mended yet: the refresh request
(Run.refresh) and the code change (Run.set_code) should reach their pins as the supply step now
does, or as EN does, as a source whose edges are breakpoints (a PWL altered at a stop, with a stop
at each corner). Mended as the supply step was: REFRESH and each trim pin now follow their source
through a 10 us first-order filter (model/macro.py, PIN_TAU_S).

## Sign-off with the extracted hold core

The CI run of commit 09b2c38 was the first to simulate the drawn hold core from its extraction in
every deck bench (the command benches got its schematic, below), and the first to run trim,
trimmed and supply at every corner. Its failures, each listed in signoff/pending with its figures
until the CI run after the mends:

- **trim at fast_hot, -15.57%.** A refresh could not move bn2 down far enough. Mended by the down
  element Md (Hold, above).
- **trimmed at ss 0 C, -20.1% (1.0 V) and -13.6% (1.32 V) with code 6.** Not the first programming
  (a copy of core_program.sp at slow_cold with code 6 programmed as code 16 does) and not the bias
  loop (bias_code.sp: the live current within 0.9% of Vr/R(k) at codes 0 to 31). Cause:
  comparator_lo's tail boost dragged the t2 tap up by about 80 mV before its trip. Mended by the
  pair's wells on VDD (Oscillator, above).
- **'timestep too small' in two co-simulated runs:** trimmed at tt, 0 C, 1.32 V (0.324 s) and
  supply at fast_hot (0.900 s, after the supply step). Mended in the bench and the co-simulated
  options (Simulation of the whole macro, above).
- **The command benches did not simulate the extraction.** `signoff sim` of supply and trimmed
  reported "Schematic of sleep_timer" and handed the command netlists/sleep_timer.schematic.spice,
  in which hold_core and its three cells are the schematics with their XCW_ wire estimates dropped;
  a deck bench (program) gets netlists/hold_core.spice, extracted by Magic. The command benches
  named `cell = "sleep_timer"`, a listed cell with a schematic of its own, which hides its child's
  layout (kit notes). So trim, trimmed, supply and en_release in that CI run simulated the hold
  core's schematic without wiring. Mended: their `cell` lists the leaf blocks under the top
  (with the sequencer for the kit cells of the top's buffers) and the deck includes the top
  itself; `signoff sim` then hands them netlists/hold_core.spice. With the extraction, supply at
  fast_hot stopped when the refresh request ended (above); REFRESH and the trim pins now reach the
  macro through 10 us filters (model/macro.py, PIN_TAU_S), as the supply step does.
- **bias_start at slow_cold, 12.44 ms against 10 ms** (6.44 ms with the schematic core). Mended in
  the divider (Bias loop, above).
- **stab_bias gave no figure at tt and fast_hot within 20 minutes** (its transient operating point
  with the extracted core, under method=gear). Mended: the bench's own method=trap (Bias loop).
- **stab_prog 12.6 degrees and stab_guard with no unity-gain crossing at slow_cold.** Their
  operating points were not settled. Mended: longer transients to find them (Hold, above).

## The CI run of commit 33a5cb4

Its two failures were both benches cut short by a longer period at slow_cold, where comparator_lo
no longer trips early (period about 124 ms there in hold, 125 ms at mid code in the trim):

- **`whole` at slow_cold ended before the eleventh edge.** Its span was 1.3 s; edges 9 and 10 came
  at 1.066 and 1.190 s, so the eleventh fell near 1.314 s, and the period and hold current rested
  on it (startup and function_every_corner failed there; READY itself was at 0.942 s). Fix: the
  span is 1.6 s, still checked every 0.1 s from 0.95 s, so the other corners end where they did.
- **`en_release` at slow_cold stopped** with 'the third edge after the release came before EN
  fell': EN was dropped 1 ms ahead of a third edge predicted from the first two, and the second
  period came more than 1 ms shorter than the first. Fix: the first run goes on to the third edge
  and the second run, identical up to the drop, drops EN 1 ms ahead of that measured edge
  (model/enable.py, tests/test_enable.py).

Neither fix has been through CI yet. `signoff sim signoff/sleep_timer.toml en_release --corner slow_cold` with the mend: READY 0.940 s after the last release, first period 124.66 ms (met); `signoff sim signoff/sleep_timer.toml whole --corner slow_cold` with the 1.6 s span: period 124.26 ms, READY 0.942 s (met).

## Hold core layout

Drawn by scripts/layout/hold_core.py; checks from `signoff run signoff/hold_core.toml`
(docs/notes/hold_layout.md).

- **LVS refused the schematic.** cells/hold_core.spice holds the XCW_ wire estimates, ideal
  cparasitic elements that no layout can match. Fix: the generator writes a copy without them,
  build/layout/hold_core_lvs.spice, and the configuration compares with that.
- **LU.a: P+ Activ more than 20 um from a well tie.** The deck counts the channel of a long PMOS
  as P+ Activ: the middle of MQ1/MQ2 (L = 50 um) and of Mc (L = 300 um), and the top of parts
  25 and 36 um wide, lay beyond reach of the tap columns. Fix: an n+ tie strip along the bottom
  of every PMOS band, contacted every 9 um (LU.d: 6 um of Activ at most beyond a contact) between
  the Metal1 stubs, and PMOS parts at most 18 um wide (MQ and the pair in quarters).
- **LU.b: a dummy with no substrate tap.** The last tap of each row was never drawn, so the
  dummy at the right end of a mirror row had none within 20 um. Fix: a tap at both ends.
- **LU.b: the middle of the NMOS mirror's 135 um channels about 69 um from a substrate tie.**
  The eight 30/135 um parts had taps only in the columns at their ends. signoff's DRC passed
  them, as the kit deck's LU.b judges each Activ polygon whole; a KLayout script outside the
  repository (N+ Activ on the substrate less the ties grown by 20 um) found the eight regions.
  First fix, not kept: the parts as quarters of 15/135 um in four rows, a p+ tie strip under
  each. It passed the hold core's sign-off, but the macro missed trim_residual_mismatch in its CI
  run (5 of 10 samples over 1.5%, up to 2.267% at tt), and without mismatch its period after the
  refresh came 1.59% above the trim law's prediction at tt, against 1.07% on the two-row layout,
  with 12% to 79% more extracted capacitance on the amplifier's nets x1, gn2, sn3 and sn4. The
  mechanism was not traced. Fix: the two rows of 30/135 um halves kept, with a p+ tie strip
  under each band and a second one above its gate contacts (the gate tracks 1 um higher); every
  part of N+ Activ is within 16 um of a tie (the same script), x1 and gn2 change by under 0.5%,
  and `signoff sim signoff/sleep_timer.toml trim --corner tt --samples 10 -j 3` gives +0.833%
  without mismatch and -1.148% to +1.434% over the 10 samples (extracted hold core).
- **V4.b1: Via4 arrays of 4 by 4 at 0.22 um spacing.** Arrays over 3 by 3 need 0.29 um. Fixed in
  the via helper.
- **Cnt.g, CntB.a1: tie strip contacts.** A contact shifted off a short strip to clear a stub
  left the Activ, and one whose centre was off the 5 nm grid came out 0.165 um wide, which the
  deck reads as a contact bar. Fix: positions kept on the strip, centres snapped before sizing.
- **p1b coupled 2.6 fF into bn2.** MQ2E's gate track ran under Chold's bottom plate: a 71 uV step
  on 44 pF at each P1 edge, against the 30 uV residue budget. Fix: a Metal4 shield on VSS under
  the plate. It first failed Slt.c (Metal4 wider than 30 um needs slits), so it is a comb; then
  sq2's track lay under one of the comb's gaps (0.85 fF) and p1b's spine crossed the pair's
  bn2 gates (1.2 fF). Now the gaps lie inside device bands and no spine crosses a bn2 gate:
  p1b 0.42 fF, sq2 0.19 fF with six plates; with ten, 0.24 and 0.16 fF, eq 0.23 fF. The shield
  adds about 3.7 pF from bn2 to VSS (2.0 pF with six plates), about 5% more Chold.
- **The generator stopped at the hierarchical netlist** ("no layout for model hold_mirror
  (xmir)"): it read hold_core's own lines only, where xmir, xnode and xamp are subcircuits. Fix:
  the netlist is flattened while read (devices xmir/XM0_0, inner nets xamp/ta, as Magic and
  netgen name them; port nets such as bn2 keep their names), roles go by the device's own name;
  the LVS copy keeps all four subcircuits, which netgen flattens.
- **No room for bn1's spine.** Mc (0.15/500 um, gate on bn2) spans most of its row, no spine may
  cross a bn2 gate, and the search looked only 140 um either side of bn1's pins. Fix: the search
  covers the cell's width; bn1's spine runs past Mc's right end.
- **Half the first drawing was empty**: 514 x 298 um (153,026 um2), the 500 um Mc beside rows
  of at most 300 um and the NMOS mirror in four rows. Fix: matched groups take rows up to 560 um,
  so the NMOS mirror is 1 2 3 4 over 4 3 2 1 and the PMOS mirror one row; 577 x 210 um
  (121,170 um2) with the end dummies.
- **TM1.b, 8 places (CI, the committed netlist and layout).** Its 58 um cap_cmim PCell draws
  the TopMetal1 plate 57.96 um wide at a 59.2 um pitch: 1.24 um between plates, and each 8 um
  bridge across that gap left a notch on either side (4 bridges). Fix: where the PCell's gap is
  under 1.64 um the whole gap is filled, corners too; the 70 um plates have 1.9 um gaps and keep
  the bridges. The committed netlist drawn by the new generator: 0 violations (`signoff run
  signoff/hold_core.toml --only drc` in a checkout of that commit).
- **held_mirror_ratio 209.95 at slow_cold (CI, the committed netlist).** Not the layout's: the
  schematic of that netlist gives 209.98 there (`python3 scripts/block.py hold_mirror.sp
  --corner slow_cold`); extracted 204.45 tt, 209.95 slow_cold, 198.18 fast_hot, all with the
  20/1 um hv unit. The netlist's 27/8 um unit: 197.39 schematic, 197.38 extracted at slow_cold.
- **M4.a: a 35 nm sliver of the shield.** Once the end dummies moved the rows, a comb strip's
  edge fell just beside the opening for bn2's strap (at 22.593, 45.565). Fix: the opening takes
  any strip edge within 1 um of it.
- Not fixed, a tool trait: Magic's IHP deck extracts about 0.0955 fF per um2 of gate area as
  poly-to-body capacitance, by that rate about 4.9 pF of the 11.2 pF of wiring, on top of the
  model's own gate capacitance (x1 and gn2 about 1.5 pF each, q1 0.48 pF).

## Crossings

The four crossings (ss 0 C 1.32 V, ff 70 C 1.0 V, ss with bcs passives, ff with wcs passives) of
each settled block's shortest bench, schematic, `python3 scripts/block.py --suite-crossings`
(docs/notes/crossings.md, where the table and the runs are).

- **comparator_lo slower than 0.1 ms at ff 70 C 1.0 V.** 110.3 us in comparator_lo_ramp.sp,
  103.0 us loop delay at t2 in oscillator_period.sp. Cause not traced; the ramp's slope falls with
  VDD (Iosc proportional to VDD), and a delay that follows 1/slope would go from 86 us at fast_hot
  to 114 us. Fix: none yet, listed.
- **POR asserts below the level shifter's floor at ss 0 C 1.32 V.** Assert at VDDL 0.322 V
  (por_threshold.sp), floor 0.34 V (level_up_floor.sp: 0.32 V does not flip within 1 ms; scratch
  level_up_switch.sp runs at 0.33 and 0.322 V flip neither edge). Cause: the limiter PMOS has
  Vsg = VDD - VDDL, so its pull-up grows with VDD while the lv pull-downs see VDDL only; at ss 0 C
  the floor rises 80 mV from 1.0 to 1.32 V, the assert level 55 mV. Fix: none yet, listed.
- **A0's offset changes by 0.91 mV from 1.32 to 1.0 V at ff 70 C.** stab_bias.sp, code 31:
  3.28 mV at fast_hot, 4.19 mV at 1.0 V, against the 0.3 mV change budget (R10), whose own run
  is core_sequence.sp at tt; 0.27 mV at ss 0 C. Cause not traced. Fix: none yet, listed.
