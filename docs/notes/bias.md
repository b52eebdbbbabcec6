# Bias loop: stability and start-up

The bias loop sets Iref = Vr / R(k), with Vr = VDD - V(t7) = VDD/8. A0, a five-transistor OTA with
hv NMOS inputs, holds n1 (the foot of R1) at t7 by driving the gate fg of the PMOS follower Mf,
whose drain feeds the diode M0 in the hold stage. The cell is split into `bias_amp` (A0, the
enable switch and the start-up) and `bias_source` (R1 with its trim string, and Mf), joined in
`bias_loop`, so that a bench can break the loop at fg without editing the circuit.

## Stability (stab_bias)

Bench `benches/blocks/stab_bias.sp` breaks the loop at fg with a zero-volt source and a current
source (double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)), so the operating point is the closed
loop's. Tv is -v(fga) / v(fgs) from the voltage run. Ti is the ratio of the injected current that
flows into A0's output, i(vprobe), to the part that flows into Mf's gate, 1 - i(vprobe).
tests/test_loop_gain.py runs the bench's probe and analysis lines on a loop of known gain with a
capacitive load at the break and holds the result to the exact loop gain within 1e-6. The loads
are the hold stage in P1 and diodes like the ramp's reference units on ilive and iheld. Code 31
(the longest R1) is the bench's code: at every corner it gives the least margin of codes 0, 16
and 31 (table below).

The operating point of this loop is not found by Newton iteration at slow_cold: gmin and source
stepping fail, and ngspice's default transient fallback (10 us) ends on the loop's off state. The
bench lets that fallback run for 50 ms from zero at the full supply (`optran`), as the macro starts.
The bench sets gmin to 1e-15 S: at the default 1e-12 S the divider's 3 pA at slow_cold leaked
away and Vr read 163 mV in place of 127 mV.

`signoff sim signoff/sleep_timer.toml stab_bias --corner tt,slow_cold,fast_hot --at code=0,16,31`
at commit 0d6c355 (extracted hold core, divider 4/5):

| figure (extracted hold core, code 31) | tt | slow_cold | fast_hot |
|---|---|---|---|
| bn, mV | 335.9 | 417.7 | 218.5 |
| Vr = VDD - n1, mV | 149.0 | 125.8 | 161.8 |
| A0 offset n1 - t7, mV | 1.35 | 1.11 | 3.28 |
| loop gain at DC, dB | 40.6 | 41.0 | 38.3 |
| unity-gain frequency, kHz | 117.3 | 84.5 | 141.0 |
| phase margin, degrees | 49.3 | 51.8 | 47.4 |
| phase margin at code 0 / code 16, degrees | 53.4 / 52.7 (code 16 schematic) | 57.1 / 54.9 | 50.6 / 50.3 |

At tt, code 16, the run with the extracted core was still in its optran when signoff stopped it
at 20 minutes. The figure in the table for it is the schematic block run
(`python3 scripts/block.py stab_bias.sp --corner tt --param code=16`), whose code-16 run at
slow_cold gives 55.2 degrees against 54.9 with the extraction. The least margin is 2.4 degrees
above the row's 45, at fast_hot.

## Start-up (bias_start)

Bench `benches/blocks/bias_start.sp`: VDD ramps in 1 ms, the enable rises at 2 ms, falls for a
200 ms hold at 60 ms and rises again at 260 ms with the guard on, as a refresh wakes the loop.
The bias loop has its own supply source, so its current (R1, A0 and the start-up) is read
directly. Settling is the last time point outside 1% of the mean of the window's last 5 ms.

| figure (schematic, code 16) | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias loop current, nA | 32.2 | 24.4 | 42.6 |
| settling from power-up, ms | 0.17 | 6.44 | 0.020 |
| settling after a hold, ms | 0.16 | 4.74 | 0.020 |

At slow_cold the time is set by the start-up's sense node, which the divider twin charges with
about 3 pA, and by the divider itself, whose 3 pA current settles the taps over several
milliseconds (a divider of 2/5 um units, a quarter of the capacitance, took the figure from
9.7 to 8.2 ms; it was not kept).

## Live current against Vr/R(k) at every code (bias_code)

Bench `benches/blocks/bias_code.sp`: the loop at one code (`--param code=K`), VDD ramped in 1 ms,
enable and P1 at 2 ms, figures averaged over 35 to 40 ms. The live current is read in a zero-volt
source between Mf's drain and bn. The reference is Vr/R(k) in a copy of the string at the same code
(switches and all, Mf off) whose foot a buffer holds at t7; a second copy at code 31 gives
R(31) = 67 Ru, so the nominal R(k) = (36 + k)/67 R(31). Schematic hold core.

| run (schematic) | code 0 | code 6 | code 16 | code 31 |
|---|---|---|---|---|
| slow_cold 1.0 V, divider 4/10: live / Vr/R(k), nA | 32.57 / 32.86 | 27.94 / 28.19 | 22.57 / 22.76 | 17.53 / 17.69 |
| the same, live against Vr/R(k) | -0.87% | -0.87% | -0.87% | -0.88% |
| slow_cold 1.32 V, divider 4/10 | 42.32 / 42.67, -0.83% | 36.28 / 36.59, -0.83% | 29.31 / 29.55, -0.83% | 22.76 / 22.95, -0.83% |
| slow_cold 1.0 V, divider 4/5 | 32.17 / 32.45, -0.88% | 27.59 / 27.83, -0.88% | 22.29 / 22.48, -0.88% | 17.31 / 17.47, -0.88% |
| slow_cold 1.32 V, divider 4/5 | 42.12 / 42.47, -0.83% | 36.12 / 36.42, -0.83% | 29.18 / 29.42, -0.83% | 22.65 / 22.84, -0.83% |
| fast_hot, divider 4/10 | 51.83 / 52.53, -1.34% | 44.40 / 45.03, -1.41% | 35.83 / 36.39, -1.55% | 27.74 / 28.24, -1.77% |
| fast_hot, divider 4/5 | 51.80 / 52.51, -1.34% | 44.38 / 45.02, -1.41% | 35.81 / 36.38, -1.55% | 27.73 / 28.23, -1.77% |

The shortfall is A0's offset (n1 1.11 mV above t7 at slow_cold 1.0 V, 1.39 mV at 1.32 V, 3.3 mV
at fast_hot, 2.4 to 3.3 mV from code 0 to 31), nearly the same at every code; the string's own error against the nominal R(k) is under
0.2%; the start-up's sense node sx sits at 0.04 to 0.21 mV (off) at slow_cold at every code. So
the bias loop does not make the code-6 error at ss 0 C.

**Where the code-6 error at ss 0 C comes from.** A co-simulated run at slow_cold (a scratch copy
of benches/cosim/macro.sp with the schematic core, 0.6 s, codes 6 and 16) gives the loop's bn at
433.2 and 426.3 mV, as bias_code.sp (433.1, 426.3): the live current is right. The periods are
77.8 ms at code 6 and 117.9 ms at code 16 (the law wants 0.808 of 117.9, 95.3 ms): the ramp turns
at 343 mV at code 6 instead of at t2 (249 mV), 251 mV at code 16. In the last 0.5 ms before the
low comparator trips, t2 itself is pulled from 248 to 329 mV: comparator_lo's tail boost raises
its common source, and the pair's gate capacitance on the t2 side (bootstrapped through its n-well
on the tail) carries the tap with it, which the divider (3 pA at ss 0 C) cannot hold; the closer
t2 comes, the harder the sense pair boosts. At code 16 the same kick is 12 mV and comes after the
trip. With the divider at 4/5 (twice the current) the same run still turns at 344 mV (79.1 ms):
the kick is regenerative, so it is a comparator_lo fix, not a bias loop one. Mended there: the
pair's wells on VDD (docs/notes/oscillator.md); `signoff sim signoff/sleep_timer.toml trimmed
--corner slow_cold` then gives -1.83% to -0.73% at its four supply and temperature points (code 5,
extracted hold core).
The oscillator block bench (oscillator_period.sp at slow_cold, iosc 140 pA) does not show it: its
t2 is an ideal source behind 300 MOhm.

## Start-up with the extracted hold core

bias_start at slow_cold, 12.44 ms with the extracted core (`signoff sim signoff/sleep_timer.toml
bias_start --corner slow_cold`, and the same 12.439 ms from the block bench with the extracted
netlist of that run). The start-up is not what is slow: bn reaches 425 mV within 0.1 ms of the
enable in both the power-up and the wake, with sx back at 0.1 mV. The current then follows t7,
Vr = VDD - t7, as the divider settles at 3 pA:

- The extraction couples bn to the divider tap t5 with 54 fF (Cw67 of the extracted netlist; p1
  to t5 another 37 fF): the 300 mV rise of bn at the wake kicks t5 from 625 to 710 mV and the
  taps above it with it, and the divider takes 14 ms to bring t7 back within 1.3 mV (1% of the
  current). Schematic core: t5 moves 13 mV, wake 4.80 ms.
- A diagnostic copy of the extracted netlist without Cw67 gives 6.68 ms at the wake and 10.04 ms
  from power-up (scratch run, not a design).

Attempt kept: the divider's units at W/L 4/5 in place of 4/10, twice the current on half the gate
area. Block bench with the extracted netlist, and `signoff sim ... bias_start` at slow_cold:

| bias_start, extracted hold core | tt | slow_cold | fast_hot |
|---|---|---|---|
| divider 4/10 (CI run of 09b2c38; slow_cold repeated here) | 0.350 ms | 12.44 ms (power-up 10.11, wake 12.44) | 0.020 ms |
| divider 4/5 | 0.18 ms (block bench, extracted netlist) | 5.83 ms (power-up 2.52, wake 5.83; signoff sim) | 0.020 ms (block bench, extracted netlist) |
| divider 4/5, fault startup_sense_on_bn applied to a scratch copy of bias_loop.spice | | 18.09 ms (power-up), 16.92 (wake): caught | |

The start-up devices are unchanged, so the code-31 fast_hot case (sx at 38 mV, start-up off) is
as before; XMSU stays 4/10, half the divider unit's current now, which only widens that margin.
The cost is the divider's current at tt, about 100 pA more (0.12 nW at 1.2 V, estimated from the
unit's table, not simulated in the whole macro), and 0.5 mV in place of 0.35 mV sigma per drop.
The fix that belongs to the layout is to route t5 away from bn (or shield it) in the hold core.

## Stability bench run time with the extracted hold core

With sign-off's `method=gear` the bench's 50 ms optran on the extracted netlist was still running
after 8 minutes at tt, where the same deck with `method=trap` takes about a minute (block run).
The bench therefore sets `method=trap` in its own options line. The operating point is still the
closed loop's, reached by the same optran from zero.
