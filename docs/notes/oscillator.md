# Oscillator: ramp, comparators and latch

The oscillator charges and discharges the ramp node between the divider taps t2 (VDD/4) and t6
(3 VDD/4) with a current equal to Iosc, the output of the hold stage's 200:1 mirror. Two
continuous-time comparators watch the ramp against the taps and an SR latch turns the ramp
around, so T = 2 C1 dV / Iosc + 2 tc with dV = VDD/2 and C1 = 12.5 pF. All devices are sg13_hv
except one lv PMOS in the latch's VDDL driver, so no lv gate touches the ramp, the taps or the
bias lines. Every figure below is from a schematic simulation.

## Ramp

The selected hold-stage current (ilive with held = 0, iheld with held = 1) is sourced from VDD by a
wide-swing cascoded PMOS diode, whose gate line is cbias_hi. The other current goes to a dummy
diode, so it keeps flowing and its drain stays near the same voltage.

- Every current is a whole number of equal units in parallel: a PMOS unit of 4/4 um and an NMOS
  unit of 1/80 um, each at Iosc/8. The reference is eight PMOS units, the same 32/4 device that
  the hold amplifier's tail copies. Fractions built as series stacks or scaled devices were 0.5
  to 1% off and moved with corner, so only parallel copies are used.
- Each unit works at Vds = Vx under a cascode of equal units with L = 16 um, so the drain voltage
  of the copy (ramp, cbias_lo, reference) does not move Vx through DIBL. Vx comes from weak
  diodes (vcn, vcp) at Iosc/4 whose current density is 30 (NMOS) and 10 (PMOS) times that of the
  cascodes. It is small enough that the reference cascode stays saturated at fast_hot, where the
  unit's Vsg is only 0.17 V.
- The reference and the cbias_lo branch carry copies of the two on-switches of the charge path,
  so their units see the same drop as the switched copies. The cbias_lo copies run at a quarter
  of the current and are four devices of 10 um in series for each switch.
- cbias_lo is a cascoded diode of two NMOS units fed by two PMOS units (Iosc/4). The NMOS unit
  has W/L 1/80, so its Vgs is 0.28 V at fast_hot and leaves room for Vx and the cascode.
- The dummy is two PMOS units carrying Iosc/4 of its own from two NMOS units on cbias_lo, so with
  ilive near zero in hold it sits at the reference voltage and the off paths see almost no
  voltage.
- The charge and discharge sources are eight units and a cascode each, switched by two long,
  narrow devices in series between the units and their cascode, where the switch has full gate
  drive. The reset clamp is two long NMOS in series from the ramp to VSS.
- C1 is two cap_cmim plates of 62.6 um (11.78 pF). The comparator inputs (0.50 and 0.23 pF),
  junctions and wire bring the ramp node to 12.51 pF at tt, from the slope.

## Comparators

Both comparators are built the same way, mirrored for the two tap levels.

- Input pair and mirror are sized for the random offset; the pair works in weak inversion. A
  small sense pair on the same inputs gives a current that rises as the ramp nears the tap, and
  three short mirrors multiply it by 128 into the main tail (about 1.2 nA at the crossing).
- A clamp device holds the high-impedance node o1 a few tens of mV short of the trip of the second
  stage (XM5). The four clamp devices are equal, so the trip falls where the mirror's excess
  current is Ist^2/IL, about 2 pA. IL flows only while the output is high, so it is large (about
  Iosc) at no average cost, which keeps this systematic trip near 0.1 mV.
- Once the output has gone high, a hold-off node (hk, 0.1 pF of cap_cmim charged by the output
  and discharged by a quarter unit) shorts the input of the boost chain for about 25 ms. The
  boost then does not run again while the ramp turns back through the tap, which halves its
  charge per period.
- Bias lines see only small gates with steady drains. The second-stage load, whose drain swings
  the rail, is a narrow device (1 um on cbias_lo, 4 um on cbias_hi).

| cell | input pair | mirror | idle tail | out high when | output |
|---|---|---|---|---|---|
| comparator_hi | NMOS, 4/110 um | PMOS, 2/100 um | Iosc/8 (ib = cbias_lo) | ramp (inp) above t6 (inn) | o2 through two inverters |
| comparator_lo | PMOS, 3/40 um, wells on VDD | NMOS, 2/120 um | Iosc/4 (ib = cbias_hi) | ramp (inp) below t2 (inn) | o2 through three inverters |

## SR latch

The latch is a NOR3 (q, clk) and an AOI21 (qb, dir) of hv devices with L = 4 um. rst_n low
forces dir = 1, clk = 0 and clk_l = 0. A second small latch, "armed", is cleared by reset and set
once s has been seen low after it, and s only acts when it is set. A comparator_hi that wakes with
its output high while its bias is still starting (up to 40 ms after power-up) therefore cannot
give a clock edge. dir drives an inverter of L = 2 um, clk drives the pin, and clk_l is an
inverter on VDDL fed from dir: a VDD-level high turns its lv PMOS hard off, so no level shifter is
needed.

| input | function |
|---|---|
| s (comparator_hi) | ends charging: dir 0, clk 1 |
| r (comparator_lo) | ends discharging: dir 1, clk 0 |
| rst_n low | dir 1, clk 0, clk_l 0, not armed |

## Results (schematic)

The comparator_lo columns and the oscillator_period.sp table below were made with the pair's
wells on the tail; the figures with the wells on VDD are in the section 't2 dragged by
comparator_lo's boost' further down.

Benches are under benches/blocks and run with `python3 scripts/block.py BENCH --corner C`
(`--vdd`, `--param NAME=VALUE`, `--seed N` for the mismatch libraries). Crossings are ss 0 C at
1.32 V (`--corner slow_cold --vdd 1.32`) and ff 70 C at 1.0 V (`--corner fast_hot --vdd 1.0`).

ramp_sources.sp with `--param held=1` (hold; the unselected input sinks Iosc as well, as the bench
sets by default). Currents are against the measured iheld; the usable range is where the current
stays within 1% of its mid-swing value (the bench covers 0.05 to 0.95 VDD).

| figure | tt | slow_cold | fast_hot | ss 0 C 1.32 V | ff 70 C 1.0 V |
|---|---|---|---|---|---|
| charge current / reference | 1.00012 | 0.99986 | 1.0018 | 0.9999 | 1.003 |
| discharge current / reference | 1.00019 | 1.00011 | 1.0016 | 1.000 | 1.003 |
| charge within 1%, V | 0.06 to 1.08 | 0.05 to 0.85 | 0.07 to 1.12 | 0.07 to 1.19 | 0.05 to 0.85 |
| discharge within 1%, V | 0.12 to 1.14 | 0.10 to 0.95 | 0.13 to 1.25 | 0.13 to 1.25 | 0.15 to 0.95 |
| charge source off, leak into C1, fA | 2.4 | 2.2 | 103 | 1.6 | 103 |
| discharge source off, leak into C1, fA | 3.9 | 3.5 | 20 | 2.8 | 21 |
| reset clamp off, leak into C1, fA | 0.05 | 0.00 | 14 | 0.00 | 15 |

The four rows above were taken again after the sources' units became separate instances (they
were one device with m = 8, whose copies share one mismatch draw); the ratios moved by less than
0.02% and the leaks by about 2 fA.
| iheld drain (selected), V | 0.869 | 0.559 | 1.142 | 0.872 | 0.835 |

With the unselected ilive at zero, as in hold (`--param other=0`), the dummy sits 3 mV (tt), 7 mV
(slow_cold) and 3 mV (fast_hot) above the reference, and the ratios at fast_hot are 1.0013 and
1.0009. At fast_hot the charge source's off leak is 0.07% of Iosc, from the drain junctions of its
eight cascode units. Live mode (`--param held=0`) gives the same ratios within 0.01% at tt. The
M1H stack of the hold stage keeps its current within 0.1% down to a drain voltage of 0.20 V at
slow_cold (a scratch run of its ten units and cascode), so 0.56 V leaves margin.

comparator_hi_ramp.sp and comparator_lo_ramp.sp: the ramp through 10 kOhm runs one period at
Iosc/C1 (through the tap, 3 mV past it and back), then passes the tap at a twentieth of the slope.
The tap is 300 MOhm from an ideal ladder and starts settled; ib is a unit diode stand-in fed as in
the ramp. The delay runs from the ramp crossing the tap node to out at VDD/2. The trip is the
static trip of the slow pass (offset, + late). cin is the ramp input's charge over the swing as a
capacitance. Average current is over the period.

| figure | hi tt | hi slow_cold | hi fast_hot | lo tt | lo slow_cold | lo fast_hot |
|---|---|---|---|---|---|---|
| delay, us | 79 | 87 | 77 | 80 | 90 | 86 |
| static trip, mV | -0.09 | -0.08 | -0.17 | +0.15 | +0.15 | +0.16 |
| idle current, pA | 97 | 79 | 144 | 144 | 110 | 311 |
| average current, pA | 158 | 144 | 202 | 222 | 193 | 366 |
| cin (ramp input), fF | 500 | 508 | 500 | 221 | 209 | 226 |
| release after the ramp recrosses, us | 113 | 116 | 87 | 37 | 44 | 34 |

At the crossings (ss 0 C 1.32 V, ff 70 C 1.0 V) the delays are 68 and 89 us (hi) and 64 and
110 us (lo), the trips stay within 0.3 mV, and cin is 487 and 523 fF (hi), 212 and 218 fF (lo).
cin changes by 0.036 pF (hi) and 0.017 pF (lo) over these five conditions: 0.3% and 0.14% of
C1. The pair of comparator_lo had its wells on the tail until the fix below (t2 dragged by the
boost); the tap side then carried 1 to 3 fF; with the wells on VDD it carries the pair's gate
capacitance to the well (not measured); the t6 side ofthe t6 side of
comparator_hi loads the tap with 0.47 pF at tt and 0.50 pF at slow_cold (0.04 pF before), see the
open problems.

Random offset, 30 mismatch seeds at tt (`--seed 1..30`, trip_mv):

| cell | mean, mV | sigma, mV | 3 sigma, mV | largest, mV |
|---|---|---|---|---|
| comparator_hi | +0.06 | 0.64 | 1.91 | 1.51 |
| comparator_lo | -0.13 | 0.85 | 2.56 | 1.67 |

A sensitivity run of comparator_hi (1 mV on each gate in turn, tt) gives 1.00 mV/mV for the pair,
0.78 mV/mV for the mirror and under 0.013 mV/mV for every other device; with the kit's delvto
that is 0.60 mV sigma.

sr_latch_logic.sp, 1 us rising and 20 us falling inputs, 1 pF on clk:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| truth table incl. reset and arming | pass | pass | pass |
| s to dir / clk / clk_l, us | 0.26 / 0.32 / 0.27 | 0.56 / 0.73 / 0.58 | 0.16 / 0.19 / 0.16 |
| static current set / reset, pA | 0.04 / 1.2 | 0.01 / 0.17 | 2.5 / 12 |
| charge on a 20 us falling s, fC | 33 | 16 | 193 |

The falling-s charge is larger than before because the arming now watches s through an inverter;
193 fC a period is 2 pA at fast_hot. VDDL at 0.45 V (slow_cold) and 0.75 V (fast_hot) passes.

oscillator_period.sp: ramp, both comparators and the latch. Taps from an ideal ladder through
300 MOhm, started settled. Iosc into a cascoded NMOS mirror on iheld (held = 1, ilive sinks
nothing). VDDL = 0.55 V. VDD rises in 100 us and rst_n is released at 1 ms. The period runs
between clock rises 2 and 3. tc is the period minus 2 C1 dV / Iosc, with C1 = cap_cmim at the
corner + 0.72 pF and Iosc the measured sink, so it is the whole period's excess. The loop delays
run from the ramp passing the tap node to the dir edge. The kicks are the largest excursions of
the bias lines within 5 ms of the bottom crossing (falling clk), against their values 5 ms
before. Points are the accepted time points within 2 ms of a crossing.

| figure | tt | slow_cold | fast_hot | ss 0 C 1.32 V | ff 70 C 1.0 V |
|---|---|---|---|---|---|
| first rising clk edge, ms | 80.17 | 89.61 | 71.31 | 87.95 | 71.82 |
| period, ms | 102.886 | 112.442 | 93.201 | 112.247 | 93.218 |
| duty cycle | 49.99% | 49.99% | 50.00% | 49.99% | 50.00% |
| C1 from the mid-swing slope, pF | 12.510 | 13.684 | 11.336 | 13.666 | 11.343 |
| tc (period - 2 C1 dV / Iosc), ms | 0.918 | 0.880 | 0.911 | 0.687 | 0.948 |
| loop delay at t6 / t2, us | 75 / 76 | 91 / 86 | 75 / 82 | 67 / 59 | 89 / 104 |
| ramp swing, mV | 604.1 | 502.9 | 665.2 | 663.9 | 503.8 |
| VDD current over a period, pA | 791 | 699 | 1034 | 892 | 820 |
| of which ramp / hi / lo / latch, pA | 377 / 161 / 250 / 3 | 314 / 150 / 225 / 9 | 418 / 204 / 389 / 24 | 415 / 181 / 285 / 10 | 318 / 162 / 325 / 14 |
| cbias_hi kick up / down, mV | 0.05 / 3.6 | 0.04 / 2.6 | 0.06 / 4.1 | 0.05 / 3.9 | 0.05 / 2.8 |
| cbias_lo kick up / down, mV | 0.01 / 2.1 | 0.01 / 0.7 | 0.01 / 3.1 | 0.02 / 2.3 | 0.01 / 1.4 |
| points within 2 ms of the top / bottom crossing | 536 / 541 | 527 / 547 | 554 / 557 | 550 / 581 | 484 / 490 |
| CPU time for 340 ms (rusage), s | 22.4 | 22.0 | 21.3 | 21.3 | 18.8 |
| ramp during reset, mV | 0.00 | 0.00 | 0.02 | 0.00 | 0.04 |

tc spreads by 0.038 ms over tt, slow_cold and fast_hot (0.019 ms per crossing). Most of tc is
the ramp's turnaround: it passes the tap by the loop delay times the slope (0.9 mV) and then
rises another 0.8 mV while the charge held in the cascode units of the path that has just been
switched off flows into C1. Both are steady over corners and taken out by the trim. With the
old cells the same figures were a period of 102.139 ms at tt, tc 0.172 / 0.232 / -0.002 ms
(spread 0.23 ms), 1.147 nA from VDD, and cbias_hi +3.2 / -6.3 mV, cbias_lo +3.6 / -10.6 mV
around the bottom crossing.

A scratch run of this bench with the divider cell in place of the ideal ladder, slow_cold, 1.2 s:
the periods between clock rises 2 to 12 are 89.95, 90.27, then 90.229 to 90.231 ms from the
third period on, so t6's larger load settles within the first 0.3 s.

## Simulation speed

Where the time goes at a crossing, oscillator_period.sp at tt with the old cells and options
(gear order 2, chgtol 1e-18, trtol 1, maxstep 50 us): about 500 points within 1 us of the set
edge (steps of 0.1 to 3 ns while set, the latch and dir switch), about 370 at the release of set,
and a few hundred while the nodes disturbed by the edge (cbias_lo and cbias_hi moved by 3 to
10 mV) relax through picoamp conductances. In all, 1262 to 1454 accepted points within 2 ms of
each crossing, 17455 accepted and 3374 rejected points in 340 ms, 30.4 s of CPU.

'timestep too small' at events. With gear order 2 and steps of 100 us to 1 ms the oscillator
stops at an event with NaN node voltages (set ngdebug). It happens when one step spans a
comparator trip or a wake-up: the Newton iteration does not converge, and the kit's PSP models,
loaded through OSDI, are evaluated at the last unconverged iterate (ngspice restarts from it,
and the OSDI load neither predicts nor limits terminal voltages), so every shorter retry starts
from NaN. What was tried, each to the failing event (kit models unless said):

- copies of the models with impact ionisation, gate current, or both switched off, and with the
  junctions off as well (diagnosis only): every one still stopped, at another event;
- rshunt 1e13 and 1e14, KLU, itl4 = 100: still stopped;
- removing sub-blocks: the comparators alone and the latch alone run with 1 ms steps; the
  oscillator without its latch stopped at the first trip of comparator_hi; with comparator_hi
  biased from a stand-in diode instead of cbias_lo it ran, and with a plain (uncascoded) cbias_lo
  diode it ran. The cause in that case was the cbias_lo branch's switch copies, two devices of
  0.3/40 um in strong inversion, past the model's range (L up to 10 um): four 0.3/10 um devices
  in series per switch run, and match as well;
- with that mend, steps of 200 us and 1 ms still stopped at a trip of comparator_hi or its
  wake-up. No single device was found behind those; splitting every device longer than 10 um
  into series pieces did not remove them and made the run several times slower.

Settled options for the oscillator's benches: gear order 2, reltol 1e-4, abstol 1e-15, chgtol
1e-16, trtol at its default, maxstep 50 us. The old cells stop at 183 ms with these options; the
new ones run at every corner and crossing above. Checked against one tight run (chgtol 1e-18,
trtol 1, same cells, tt): period 102.889 against 102.886 ms (0.003%), tc 0.921 against 0.918 ms.

| run, tt, 340 ms | accepted / rejected points | points within 2 ms of a crossing | CPU, s | CPU-s per simulated s |
|---|---|---|---|---|
| old cells, old options | 17455 / 3374 | 1262 to 1454 | 30.4 | 89 |
| new cells, old options (tight run) | 18812 / 3818 | 1434 | 39.3 | 116 |
| new cells, settled options | 10838 / 1766 | 536 to 541 | 22.4 | 66 |
| the same at slow_cold / fast_hot | 10210 / 1661, 10584 / 1649 | 527 to 557 | 22.0, 21.3 | 65, 63 |

The slow_cold and fast_hot runs of the old cells took 29 and 30 s; the new ones take 21 to 22 s
at every corner. Units in parallel are one instance with m (kit devices only), which halved the
time of the ramp's bench. 6800 of the 10838 points are the 50 us maximum step, so a 100 ms
period still costs about 6.5 CPU-s, not the few seconds aimed at.

## t2 dragged by comparator_lo's boost (ss 0 C)

Fault: in a co-simulated macro run at slow_cold (code 6) the ramp turned at 343 mV instead of at
t2 (249 mV). comparator_taps.sp reproduces it at block level: the divider cell itself (no ideal
ladder), both comparators on cbias stand-ins at Iosc, and a ramp from a source through 10 kOhm
that falls through t2 and rises through t6 at Iosc/C1. oscillator_taps.sp is oscillator_period.sp
with the divider cell in place of the ideal ladder. Iosc is the bias loop's live current over the
mirror at slow_cold, 1.0 V (bias_code.sp): 140 pA at code 6, 113 pA at code 16. The excursions
are against the tap 5 ms before the trip (or the turn); a negative trip level is past the tap.

Cause: the pair XM1/XM2 is hv PMOS with its n-wells on the tail. The gate capacitance of the t2
side (to its channel and its well) then rides on the tail. When the sense pair raises the tail
current, the tail rises and carries t2 with it; the divider, picoamps at ss 0 C, cannot hold the
tap, so the t2 side cannot take its share of the boost, which all goes to the ramp side as if it
were offset. The closer the ramp, the more boost: the drag is regenerative and ends in a trip
about 84 mV early. comparator_hi has its NMOS pair on the substrate, so its t6 side has only its
gate-source capacitance to the tail: t6 moves by 0.1 to 0.5 mV in the 5 ms before the top turn.

Fix: the pair's n-wells on VDD. The t2 side's gate-to-well capacitance now holds the tap.

| run (schematic, slow_cold 1.0 V) | code 6, before | code 6, after | code 16, before | code 16, after |
|---|---|---|---|---|
| comparator_taps.sp: t2's rise in the 5 ms before the trip, mV | 78.9 | 0.00 | 76.1 | 0.00 |
| the same: ramp at the trip against t2 5 ms before, mV | +84.1 (333.8 mV) | -1.6 | +83.1 (332.8 mV) | -1.3 |
| the same: delay against the tap at the trip, us | trip 8.2 ms early | 82.8 | trip 10.1 ms early | 99.6 |
| the same: t6's fall in the 5 ms before the trip, mV | 0.26 | 0.22 | 0.00 | 0.00 |
| oscillator_taps.sp: period, ms | 79.19 | 97.54 | 98.13 | 121.08 |
| the same: t2's rise in the 5 ms before the bottom turn, mV | 86.4 | 0.00 | 84.3 | 0.00 |
| the same: ramp bottom against t2, mV | +95.2 | -1.7 | +96.1 | -1.5 |
| the same: t6's fall in the 5 ms before the top turn, mV | 0.50 | 0.49 | 0.10 | 0.10 |

(--param iosc=140p or 113p; oscillator_taps.sp at code 16 after the fix with --param tstop=400m,
since the third clock edge comes after 340 ms.) After the fix the period at code 6 over that at
code 16 is 0.8056; the trim law wants 0.8083 (-0.33%, which includes tc). The block bench drags t2
at code 16 as well; the co-simulated macro did so only at code 6, so the bench is the harder case.
In comparator_taps.sp t2 drifts down by 0.5 to 0.8 mV in the 5 ms before the trip, probably the divider
still settling from its ideal starting levels (not checked); the delay is taken against the tap at
the trip.

The same change at the corners (before: this worktree's cells before the change, same benches):

| run (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| oscillator_period.sp period before / after, ms | 102.888 / 102.466 | 112.444 / 112.086 | 93.203 / 92.780 |
| tc before / after, ms | 0.920 / 0.498 | 0.881 / 0.524 | 0.914 / 0.491 |
| loop delay at t6 / t2 after, us | 79 / 70 | 91 / 88 | 63 / 74 |
| C1 from the mid-swing slope before / after, pF | 12.510 / 12.489 | 13.684 / 13.675 | 11.336 / 11.304 |
| ramp swing before / after, mV | 604.1 / 603.1 | 502.9 / 502.2 | 665.2 / 664.1 |
| comparator_lo_ramp.sp delay, us | 81.5 | 92.8 | 88.1 |
| its static trip, mV | +0.09 | +0.09 | +0.10 |
| its idle / average current, pA | 147 / 222 | 113 / 190 | 316 / 366 |
| its cin, fF | 194 | 195 | 195 |
| its release after the ramp recrosses, us | 33 | 40 | 22 |

oscillator_period.sp at fast_hot stopped with 'timestep too small' at 0.2577 s (node nd, at the
third clock edge) with both the old and the new cell in this worktree, at the bench's maxstep of
50 us; the fast_hot column is from `--param maxstep=20u` (the old cell through a scratch copy of
the deck). tc falls by 0.36 to 0.43 ms: the ramp's capacitance at mid-swing is 9 to 33 fF smaller
and the swing about 1 mV smaller, which together
account for most of it; why each changes with the wells is not traced. tc spreads
by 0.033 ms over the three corners (0.039 before). The trim model's tc per crossing becomes half
the tt figure, 0.249 ms.

comparator_lo_ramp.sp now takes steps of at most 50 us: with 100 us the new cell's run at
slow_cold stopped with 'timestep too small' at the bottom of the fast pass (95.8 ms, node ib).
At the crossings: ss 0 C 1.32 V delay 64.5 us, trip +0.08 mV, cin 189 fF; ff 70 C 1.0 V delay
112.8 us (110.3 before), trip +0.09 mV, idle / average 268 / 307 pA, cin 201 fF, and its output
falls again 37 us after the trip, 403 us before the ramp recrosses t2 (a pulse of 37 us, which
the latch takes in under 1 us). Random offset, 30 samples at tt (`signoff sim signoff/sleep_timer.toml comp_lo --corner tt
--samples 30 -j 1`, schematic): 29 runs gave trip_mv; sample 26 stopped with 'timestep too small'
at 219.5 ms (node ib, the slow pass), so the row was not measured. The same deck of sample 26 with
steps of at most 20 us (a scratch copy) gives +1.07 mV. With it, the 30 trips have a mean of
+0.28 mV, sigma 0.59 mV, 3 sigma 1.76 mV (2.56 mV with the wells on the tail, block seeds 1 to 30;
2.13 mV in the last CI run), largest +1.31 mV. comparator_hi is unchanged.

## Failures and fixes

- Plain five-transistor comparator at Iosc: 0.4 to 0.9 ms of delay. Fix: the approach-sensed
  tail boost and the clamp on o1.
- Cross-coupled PMOS loads kept the losing node at the rail until the ramp was 11 mV past t6;
  a tail boost fed back from the pair's own current stayed off or ran away. Replaced by the
  feed-forward sense pair.
- Comparing a copy of the pair current with a fixed sink gave 1 to 8 mV of systematic offset.
  The clamp now references the trip to equal devices.
- Offset of 1.9 / 1.4 mV sigma from pairs of 30 / 24 um2. Pairs of 440 / 120 um2 and mirrors of
  200 / 240 um2 give 0.64 / 0.85 mV (30 seeds).
- A mirror of 450 um2 (hi) and a boost chain with a sharper onset (long channels, a bleed on the
  chain input, or a filter capacitor on it) tripped comparator_hi 35 to 50 mV early: the tail
  boost rose faster than the big mirror gate could follow. Fixes: a 200 um2 mirror, short-channel
  chain mirrors; comparator_lo tripped 6 ms early at ss 0 C 1.32 V with one tail unit, so it has
  two.
- The boost ran again while the ramp turned back through the tap, which doubled its charge:
  the hold-off node hk.
- The reference cascode left saturation at fast_hot (tc spread 0.23 ms): the copies' cascodes
  were 0.5 um long and their drains at different voltages moved Vx by DIBL; the switch drop was
  not copied into the reference; cbias_lo's NMOS unit had too little Vgs for Vx at fast_hot.
  Fixes: cascodes of L = 16 um, switch copies in the reference and cbias_lo, NMOS unit W/L 1/80,
  Vx re-set. Ratios are now within 0.2% at every corner (0.3% at ff 1.0 V).
- Fractions as series stacks (4 units: 3.958 at tt, 3.95 at ss, 3.97 at ff) or as W- or
  L-scaled devices (up to 7% off) moved the discharge current by up to 1% between corners. Every
  current is now a sum of equal parallel units.
- The ramp's bench failed its operating point at slow_cold with the new biases; it now ramps VDD
  and waits 10 ms before the first level.
- Unbiased at power-up, comparator_hi held set high for up to 40 ms while comparator_lo already
  gave r: the old arming (by r) let that give a clock edge at 2.8 ms. Arming by r with s low
  deadlocked when hi woke after the ramp had passed t2. Fix: arming once s has been seen low.
- The comparator benches and the oscillator bench now start their taps settled (.ic): through
  300 MOhm and the 0.5 pF of comparator_hi's t6 side, the taps took most of a second.
- In the first oscillator runs the operating point failed and the transient kept inflated
  conductances; the bench ramps VDD from zero with uic.

- The t2 tap was dragged up by 76 to 86 mV by comparator_lo's tail boost at ss 0 C, through the
  gate capacitance of a pair whose wells sat on the tail; the trip came 84 mV early and the period
  was 19% short at codes 6 and 16 (oscillator_taps.sp). Fix: the pair's wells on VDD; 0.00 mV of
  drag, periods 97.54 and 121.08 ms (section above).

## Open problems

- comparator_hi loads t6 with about 0.47 pF (0.04 pF before). The scratch run with the divider
  above settles by the third period at slow_cold; a whole-macro start-up run has not been made
  with these cells.
- The absolute tc is 0.50 ms a period at tt (0.92 ms before the wells of comparator_lo's pair went to VDD; 0.17 ms with the old cells), mostly the turnaround charge of the
  longer cascode units. It is steady (0.038 ms over corners) and trimmed, but shorter cascodes
  would cut it at the cost of some ratio accuracy; not tried.
- Simulation speed: the settled options need maxstep 50 us; larger steps stop at comparator
  trips for reasons not found (see above). The whole macro has not been run with these cells.
- Several weak-inversion devices are longer than the 10 um the kit's model states (pairs,
  mirrors, NMOS units, weak diodes, hold-off sink), as were the old cells'. Splitting them into
  series pieces was tried for numerics only; its effect on the figures was not measured.
- comparator_lo's delay at ff 70 C 1.0 V is 104 us in the oscillator (110 us in its bench),
  past the 0.1 ms per crossing of the budget at that crossing; the three corners meet it. With
  the pair's wells on VDD the bench gives 112.8 us, and the output falls again 37 us after the
  trip while the ramp is still below t2 (release -403 us); see the section below.
- At fast_hot the comparators' idle currents rise (144 and 311 pA) because the boost chain
  amplifies sub-pA leakage at its input; the hold-power row is at tt, where the oscillator takes
  0.791 nA.
