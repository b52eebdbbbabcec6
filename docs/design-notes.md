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

## Oscillator

The ramp, comparator and latch notes, each with cause and fix, are in docs/notes/oscillator.md;
in short:

- Comparators at Iosc alone needed 0.4 to 0.9 ms: a sense pair now boosts the tail near the
  crossing, and a clamp parks o1 just short of the second-stage trip.
- A spurious clock edge at reset release at slow_cold (comparators still unbiased): the latch
  has an arming bit set by the first reset-side input.
- The reference cascode leaves saturation at fast_hot and shortens the period by about 0.3 ms
  (tc spread 0.23 ms against 0.05 ms). Open.
- Comparator random offset is about 5.7 and 4.2 mV (3 sigma) against 3 mV. Open.

## Sequencer and VDDL domain

- The kit's PSP lv models stop a transient of the synthesised sequencer with NaN node voltages at
  random clock and reset edges (gate current, swigate = 1). The sequencer's own logic runs use a
  copy of the models with that switch off; its leakage runs use the kit's models without edges.
- At reltol 1e-4, flip-flops flipped with the clock low, which is numerical: the sequencer's
  benches with edges run at reltol 1e-5.
- The timer's 1 us clock edge let flip-flops sample apart: two clock buffers give 5 ns edges.
- Hold current of the synthesised sequencer at tt, 27 C: 3.89 nA at VDDL 0.45 V and 4.7 nA at
  0.6 V (benches/blocks/sequencer_leak.sp, kit cell SPICE), 4.7 to 5.6 nW against the 2.0 nW
  share of the hold budget. Not fixed: it needs fewer cells or a lower VDDL, and the hold power
  row is pending.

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
