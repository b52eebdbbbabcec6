# Model

The model (model/timer.py) computes the timer's period, its drift over a hold, the period error
of the comparators' offsets and the average power with a refresh every 120 s. Each term is one
function with its units in its name. Its parameters come from block runs that the command bench
`model` (benches/drivers/model_bench.py) makes at the run's corner through signoff's header and
netlist, and it prints every parameter as measured. The bench lists the hold core's three cells
and not hold_core, so its runs simulate the hold core's schematic (the droop deck probes devices
inside the cells, which the extraction renumbers). Every figure in this note is from the
schematic.

## Equations

| term | equation | parameters and their runs |
|---|---|---|
| period | T = 2 C1 dV / Iosc + 2 tc | Iref at mid code 16 from bias_code.sp (live_na), Iosc = Iref / ratio_held from hold_mirror.sp with that Iref, then oscillator_period.sp driven by that Iosc: C1 = ceff_pf (slopes at mid-swing), Iosc = isink_pa (measured), dV = VDD/2 (the deck's ideal taps), tc = half of the run's period beyond 2 C1 dV / Iosc |
| sensitivity to bn2 | s = (ratio(bn2 + 1 mV) / ratio(bn2) - 1) x 100 % per mV | hold_mirror.sp twice, the second with `dbn2=1m` (bn2 preset 1 mV above bn); the period goes as Iref / Iheld |
| drift | drift = droop x s, the worse of the two offset polarities | hold_droop.sp case 0 (guard offset forced to +-0.72 mV, Mc's n-well junction), abstol and chgtol 1e-18, at the run's temperature |
| comparator offset | dT = offset / dV x T, a crossing each | 3-sigma trip spreads of comp_hi and comp_lo, 1.97 and 2.04 mV (CI run of commit 33a5cb4, 30 samples at tt), taken as recorded |
| average power | P = P_hold + I_prog VDD x 10 T / 120 s | P_hold 5.53 nW (`whole` at tt, CI run of commit 33a5cb4, extracted hold core), I_prog the supply current of divider, bias loop and hold core in P1 (bias_code.sp at code 16, `supply_na`), over the ten periods of a refresh |

The droop's known cases run in the same bench and fail it when missed: case 1 (offset nulled, no
leak) must drift under 0.1 mV in 240 s, and case 2 (3.5 POhm on bn2) must read the resistor's own
charge over the measured capacitance within 10%. The kit has no leakage model for cap_cmim, so
the droop holds no leak through Chold's dielectric; the bench prints this beside the figure.

## Figures

| figure | tt, 27 C | fast_hot, 70 C |
|---|---|---|
| C1, pF | 12.489 | 11.307 |
| dV, V | 0.600 | 0.660 |
| Iref at code 16, nA | 29.327 | 35.812 |
| held ratio | 196.97 | 196.54 |
| Iosc, pA | 148.90 | 182.38 |
| tc, ms | 0.275 | 0.281 |
| period, ms | 101.20 | 82.40 |
| sensitivity to bn2, % per mV | -2.770 | -2.387 |
| droop of bn2 in 120 / 240 s, mV | not run | -8.86 / -18.13 |
| drift in 120 / 240 s, % | not run | +21.2 / +43.3 (missed) |
| comparator offsets, hi / lo, us (rss % of T) | 332 / 344 (0.47%) | 246 / 255 (0.43%) |
| refresh energy, nJ | 104.0 | 125.4 |
| average power, nW | 6.40 (met) | 6.58 |
| known cases: no leak in 240 s, mV; leak case error, % | not run | -0.0029; +1.07 |

Runs: fast_hot is `signoff sim signoff/sleep_timer.toml model --corner fast_hot --samples 0 -j 1`
(1018 CPU-s, 17 minutes alone, most of it the droop's three transients). tt is
`python3 -m benches.drivers.model_bench --corner tt --no-droop` (period and power only, 27 C).

## Agreement with the transistors

The agree bench (benches/drivers/agree.py) computes the model's period from the same block runs at
mid code, with the hold core as the netlist gives it, and runs the whole macro once at the same
corner (sequencer co-simulated, Macro.period at code 16, the first full hold period).

| corner | model, ms | macro, ms | period_error_pct | run |
|---|---|---|---|---|
| tt | 101.19 | 101.77 | -0.563 (met) | `signoff sim signoff/sleep_timer.toml agree --corner tt --samples 0 -j 1`, extracted hold core, sequencer co-simulated; 385 CPU-s |

Against `whole` in the CI run of commit 33a5cb4 (101.83 and 82.07 ms, extracted hold core), the
model bench's periods above are -0.62% at tt and +0.40% at fast_hot.

The drift misses the specification at fast_hot by four times: Mc's n-well draws 12 pA from bn1 at
70 C and moves the guard's offset (docs/notes/hold.md). The model only multiplies that droop by
the period's sensitivity, so the fix lies in the hold stage.

## Not run or not built

- The drift at tt and slow_cold with 70 C (the drift rows run there in sign-off).
- The jitter estimate: no .noise deck of the comparators and the ramp is built, so no
  jitter_estimate_us is printed (model/timer.py has its equations). The kit's resistors do make
  noise in .noise: benches/blocks/resistor_noise.sp (`python3 scripts/block.py resistor_noise.sp`,
  tt) gives 38.95 nV/rtHz at 10 kHz for an rppd of 91.5 kOhm and 40.46 nV/rtHz for an rhigh of
  98.8 kOhm, 4kTR within 0.1%. A first comparator .noise deck, which found the trip with a DC
  sweep behind the tap's 300 MOhm, did not finish in 300 s and is not kept.
- The comparator offsets and the guard's 3-sigma offset are recorded figures of 30-sample runs,
  not rerun in the bench: 30 seeds of hold_offset.sp alone take about 30 minutes.
- The hold power in the average is the CI figure of `whole`, not a run of this bench.

## Planted fault

tests/faults/comparator_hi_tap.patch takes comparator_hi's threshold from t5 in place of t6 in the
top cell. The macro's swing falls to 3/8 of VDD, while the model's block runs keep the
oscillator's own taps, so the agree bench sees the difference. On a patched copy, `signoff sim
signoff/sleep_timer.toml agree --corner tt` gave a macro period of 76.39 ms and a period error of
+32.48% against 2% (extracted hold core, sequencer co-simulated).
