# Oscillator: ramp, comparators and latch

The oscillator charges and discharges the ramp node between the divider taps t2 (VDD/4) and t6
(3 VDD/4) with a current equal to Iosc, the output of the hold stage's 200:1 mirror. Two
continuous-time comparators watch the ramp against the taps and an SR latch turns the ramp
around, so T = 2 C1 dV / Iosc + 2 tc with dV = VDD/2 and C1 = 12.5 pF. All devices are sg13_hv
except one lv PMOS in the latch's VDDL driver, so no lv gate touches the ramp, the taps or the
bias lines. Every figure below is from a schematic simulation.

## Ramp

The selected hold-stage current (ilive with held = 0, iheld with held = 1) is sourced from VDD by a
wide-swing cascoded PMOS diode, whose gate line is cbias_hi. The unit is W/L = 32/4 um: at
122 pA and slow_cold its Vsg is 0.44 V, which leaves the hold-stage drain at 0.57 V. The other
current goes to a dummy diode, so it keeps flowing and its drain stays near the same voltage.

- Steering is on the drain side, by two series PMOS per path. Each sits in its own n-well tied to
  its source, because with the wells at VDD they do not conduct at slow_cold.
- The dummy is half a unit carrying Iosc/2 of its own from cbias_lo. With ilive near zero in hold,
  it sits at the reference voltage, so the off paths into cbias_hi see almost no voltage.
- cbias_lo is a cascoded NMOS diode (unit W/L = 5/10 um) fed by a PMOS unit and cascode.
- Every unit works at Vds = Vx (about 0.1 V) under a cascode. vcn comes from a quarter unit on
  cbias_hi without cascode and vcp from a copy of it, so the biases start from the forced
  reference current alone.
- The charge and discharge sources are a unit and a cascode each, switched by two long, narrow
  devices in series between the unit and its cascode, where the switch has full gate drive.
- The reset clamp is two long NMOS in series from the ramp to VSS, on while rst_n is low.
- C1 is two cap_cmim plates of 64.15 um (12.37 pF). The comparator inputs, junctions and wire add
  about 0.13 pF, so the ramp node carries the 12.5 pF of the law.

## Comparators

Both comparators are built the same way, mirrored for the two tap levels. A plain five-transistor
stage at Iosc needs 0.4 to 0.9 ms at 12 mV/ms, so it has two additions.

- A small sense pair on the same inputs gives a current that rises as the ramp nears the tap.
  Three short mirrors multiply it into the main tail, to about 1.5 nA at the crossing. The idle
  tail is Iosc/4. The sense pair only sets the tail current, so its offset does not reach the
  threshold.
- A clamp device holds the high-impedance node o1 (the mirror output) one Vsg above a reference
  two diode drops from the rail, so o1 rests just short of the trip of the second stage (XM5)
  instead of at the rail. The four devices are equal, so the trip falls where the mirror's excess
  current is Ist^2/IL, a few pA, at every corner.

| cell | input pair | tail | out high when | output |
|---|---|---|---|---|
| comparator_hi | NMOS, 1.5/20 um | NMOS on ib = cbias_lo | ramp (inp) above t6 (inn) | o2 through two inverters |
| comparator_lo | PMOS, 2/12 um, wells on the tail | PMOS on ib = cbias_hi | ramp (inp) below t2 (inn) | o2 through three inverters |

The first inverter after o2 has L = 2 um to keep the crowbar small on the slow release edge of o2.

## SR latch

The latch is a NOR3 (q, clk) and an AOI21 (qb, dir) of hv devices with L = 4 um, so a comparator
output crossing mid-rail in 20 us draws about 9 fC. rst_n low forces dir = 1, clk = 0 and
clk_l = 0. A second small latch, "armed", is cleared by reset and set by the first r after it, and
s only acts when it is set. This keeps a comparator that wakes up unbiased from giving a clock edge
before the ramp has been seen below t2. dir drives an inverter of L = 2 um. clk drives the pin
(clk follows s within 0.2 to 0.7 us into 1 pF). clk_l is an inverter on VDDL fed from dir: a VDD-level high turns its lv
PMOS hard off, so no level shifter is needed.

| input | function |
|---|---|
| s (comparator_hi) | ends charging: dir 0, clk 1 |
| r (comparator_lo) | ends discharging: dir 1, clk 0; arms s after reset |
| rst_n low | dir 1, clk 0, clk_l 0 |

## Results (schematic)

Benches are under benches/blocks and run with `python3 scripts/block.py BENCH --corner C`
(`--vdd`, `--param NAME=VALUE`, `--seed N` for the mismatch libraries).

ramp_sources.sp, hold (held = 1, ilive = 0). Currents are against the measured iheld. The usable
range is where the current stays within 1% of its value at mid-swing; the bench covers 0.05 to
0.95 VDD.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| charge current / reference | 1.0003 | 0.9993 | 1.0024 |
| discharge current / reference | 1.0015 | 1.0001 | 1.0049 |
| charge-discharge mismatch | -0.12% | -0.08% | -0.24% |
| charge within 1%, V | 0.06 to 1.08 | 0.05 to 0.85 | 0.07 to 1.19 |
| discharge within 1%, V | 0.12 to 1.14 | 0.15 to 0.95 | 0.20 to 1.25 |
| charge source off, leak into C1 | 2 fA | 2 fA | 47 fA |
| discharge source off, leak into C1 | 2 fA | 2 fA | 17 fA |
| reset clamp off, leak into C1 | 0.04 fA | 0 fA | 14 fA |
| iheld (selected) / ilive (dummy) drain, V | 0.872 / 0.874 | 0.563 / 0.568 | 1.146 / 1.146 |
| live mode, unselected iheld at Iosc, V | 0.829 | 0.516 | 1.095 |

Live mode (held = 0) gives the same source ratios within 0.05%. At the crossings the charge and
discharge ratios are 1.0002 and 1.0015 (slow_cold at 1.32 V) and 1.0031 and 1.0052 (fast_hot at
1.0 V), and the leaks are at most 47 fA.

comparator_hi_ramp.sp and comparator_lo_ramp.sp: ramp through 10 kOhm at Iosc/C1, tap through
300 MOhm, ib from a unit diode fed with Iosc. The delay runs from the ramp crossing the tap node to
out at VDD/2. The trip is the static trip at a twentieth of the slope. Average current is over one
period.

| figure | hi tt | hi slow_cold | hi fast_hot | lo tt | lo slow_cold | lo fast_hot |
|---|---|---|---|---|---|---|
| delay, us | 37 | 44 | 29 | 49 | 71 | 49 |
| static trip, mV (+ late) | -0.17 | -0.12 | -0.33 | -0.16 | +0.09 | -0.34 |
| idle current, pA | 138 | 107 | 208 | 182 | 132 | 362 |
| average current, pA | 317 | 300 | 388 | 317 | 289 | 512 |
| release after the ramp recrosses, us | 215 | 212 | 237 | 258 | 277 | 248 |

At the crossings (slow_cold at 1.32 V, fast_hot at 1.0 V) the delays are 33 and 32 us (hi) and
43 and 58 us (lo), and the trips stay within 0.4 mV. The input-referred random offset is
1.9 mV sigma (hi) and 1.4 mV sigma (lo), from ten mismatch seeds at tt (`--seed 1..10`). This
agrees with Pelgrom from the kit's delvto: 1.95 and 1.5 mV. The largest of the ten was 4.0 mV (hi).
Each comparator puts 44 to 105 fF (hi, largest near t6 at slow_cold) and 29 to 60 fF (lo) on the ramp.

sr_latch_logic.sp, 1 us rising and 20 us falling inputs, 1 pF on clk:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| truth table incl. reset and arming | pass | pass | pass |
| s to dir / clk / clk_l, us | 0.26 / 0.31 / 0.27 | 0.56 / 0.73 / 0.58 | 0.16 / 0.19 / 0.16 |
| static current set / reset, pA | 0.04 / 1.2 | 0.01 / 0.17 | 92 / 105 |
| charge on a 20 us falling s, fC | 8.8 | 5.9 | 11 |

VDDL at 0.45 V (slow_cold) and 0.75 V (fast_hot) and the crossings pass as well. The
passives-against-transistors crossing was not run on these blocks (the cap corner only scales C1).

oscillator_period.sp: ramp, both comparators and the latch. Taps from an ideal ladder through
300 MOhm. Iosc into a cascoded NMOS mirror on iheld (held = 1, ilive sinks nothing). VDDL = 0.55 V.
VDD rises in 100 us and rst_n is released at 1 ms. The period runs between clock rises 2 and 3.
tc is the period minus 2 C1 dV / Iosc, with C1 = cap_cmim at the corner + 0.13 pF and Iosc the
measured sink, so it is the whole period's excess (twice the per-crossing tc of the law).
The loop delays run from the ramp passing the tap node to the dir edge.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| first rising clk edge, ms | 81.09 | 91.15 | 71.09 |
| period, ms | 102.139 | 112.274 | 91.806 |
| duty cycle | 49.98% | 49.99% | 49.95% |
| tc (period - 2 C1 dV / Iosc), ms | 0.172 | 0.232 | -0.002 |
| loop delay at t6 / t2, us | 40 / 60 | 48 / 85 | 30 / 60 |
| ramp swing, mV | 601.9 | 501.4 | 662.5 |
| VDD current over a period, nA | 1.147 | 1.015 | 1.489 |
| of which ramp / hi / lo / latch, pA | 514 / 316 / 303 / 14 | 427 / 298 / 280 / 9 | 573 / 388 / 492 / 36 |
| ramp during reset, mV | 0.00 | 0.00 | 0.00 |
| transient: analysis time, timepoints | 30 s, 17455 | 29 s, 16457 | 30 s, 17145 |

The analysis time is ngspice's `rusage all` for 340 ms of transient with maxstep 50 us, on one
thread with another run beside it.

## Failures and fixes

- Plain five-transistor comparator at Iosc: 0.4 to 0.9 ms of delay. At 12 mV/ms the input is only
  1 mV past the tap after 0.1 ms, and o1 must still move 0.3 V from the rail on pA. Fix: the
  approach-sensed tail boost and the clamp on o1 (37 to 85 us now).
- Cross-coupled PMOS loads for gain kept the losing node at the rail until the ramp was 11 mV past
  t6. Dropped.
- A tail boost fed back from the pair's own current (loop gain near 2) either stayed off or ran
  away to hundreds of nA, depending on corner and series limiters. Replaced by the
  feed-forward sense pair, which cannot run away.
- Comparing a copy of the pair current with a fixed sink from ib gave 1 to 8 mV of systematic
  offset, because the mirror ratios used different channel lengths. The clamp now references the
  trip to equal devices.
- A boost mirror of ratio 60 at L = 10 um had 500 fF on an 11 pA node, so the boost lagged by
  about 1.6 ms. It is now three short mirrors of 8, 8 and 2.
- Input pairs of 200 um2 added 0.4 pF to the ramp, varying by 45 fF over corners (0.35% of T).
  They are now 30 um2 (hi) and 24 um2 (lo), and the offset sigma rose from about 1 to 1.9 and
  1.4 mV.
- With the steering PMOS wells at VDD, the reference got 17% of Iosc at slow_cold, because the
  body effect at cbias_hi = 0.57 V turned the switches off. They now have their own n-wells.
- An NMOS discharge switch on the ramp side has no gate drive at 0.75 VDD and slow_cold. The
  charge and discharge switches now sit between the unit and its cascode.
- The charge source leaked 117 to 150 fA into C1 at fast_hot when off. This was the p+/n-well
  junction of a wide cascode source, not the switch. A 2 um cascode brought it to 47 fA.
- In the first oscillator runs the operating point failed, and the transient kept inflated
  conductances: every block drew 3 to 5 times its current and the period was 11% short. The bench
  now ramps VDD from zero with uic.
- The oscillator runs stopped with 'timestep too small' on whichever node carried an ideal current
  source, always at a comparator trip. At the default chgtol (10 fC) the step control does not see
  the comparators' fF nodes and takes 0.5 ms steps across a trip. chgtol = 1e-18 and trtol = 1 fix
  it. maxstep 0.5 ms also gave one trip 3.6 mV early, so maxstep is 50 us. The ideal current
  source on iheld became a cascoded NMOS mirror.
- At slow_cold the first run gave a clock edge at the reset release. comparator_hi woke with its
  output high and comparator_lo low, before the bias lines had settled (2 to 4 ms). The arming
  latch removed it.
- The ramp bench's clamp diodes on the ideal sources add gmin (1 pA at 1.15 V). The ratios are
  therefore taken against the measured source current, not the nominal Iosc.

## Open problems

- tc as defined above spreads by 0.23 ms over the three corners. The limit in the architecture's
  budget table is a 0.05 ms spread and 0.1 ms per crossing. The loop delays themselves meet it
  (30 to 85 us per crossing, 18 and 25 us spread). What does not is the source accuracy at
  fast_hot and the parasitic ramp capacitance:
  - At fast_hot the unit's Vsg is only 0.17 V, so the reference cascode has 0.06 V and leaves
    saturation. The copies are 0.24% (charge) and 0.49% (discharge) high, which shortens the period
    by about 0.3 ms. At slow_cold the unit cannot be made weaker without taking the hold-stage
    drains below 0.5 V. No sizing was found that serves both corners.
  - The ramp node's parasitic capacitance is bias and corner dependent. It is 0.10 to 0.11 pF at
    mid-swing (from the slope, with the source ratios taken out) and larger near the taps. Each
    10 fF is 0.08 ms of the period. Most of it is the comparators' input gates.
  - Both are constant over time at a given corner, so the trim removes them at 27 C. The
    temperature part belongs in the "hold and mirror over temperature" share of the trimmed-period
    budget.
- Comparator offset: the sigma is 1.9 mV (hi) and 1.4 mV (lo), so a 3-sigma part exceeds the
  3 mV budget. Larger pairs bring the offset down but add ramp capacitance and its corner
  variation, which is the trade taken.
- At fast_hot, sub-pA leakage at the sense node is amplified by the boost chain (about 130), and
  the idle comparator currents rise to 208 pA (hi) and 362 pA (lo). The latch's hv devices draw
  about 0.1 nA at 70 C. Neither counts in the hold-power row, which is at tt, where the oscillator
  takes 1.147 nA.
- Any deck containing these cells (the whole-macro runs) needs the same transient options: chgtol
  1e-18, trtol 1, maxstep 50 to 100 us, and a supply ramp or a converged operating point.
