# Bias loop: stability and start-up

The bias loop sets Iref = Vr / R(k), with Vr = VDD - V(t7) = VDD/8. A0, a five-transistor OTA with
hv NMOS inputs, holds n1 (the foot of R1) at t7 by driving the gate fg of the PMOS follower Mf,
whose drain feeds the diode M0 in the hold stage. The cell is split into `bias_amp` (A0, the
enable switch and the start-up) and `bias_source` (R1 with its trim string, and Mf), joined in
`bias_loop`, so that a bench can break the loop at fg without editing the circuit.

## Stability (stab_bias)

Bench `benches/blocks/stab_bias.sp` breaks the loop at fg with a zero-volt source and a current
source (double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)), so the operating point is the closed
loop's. The loads are the hold stage in P1 and diodes like the ramp's reference units on ilive and
iheld. Code 31 (the longest R1) is the bench's code: at every corner it gave the least margin of
codes 0, 16 and 31.

The operating point of this loop is not found by Newton iteration at slow_cold: gmin and source
stepping fail, and ngspice's default transient fallback (10 us) ends on the loop's off state. The
bench lets that fallback run for 50 ms from zero at the full supply (`optran`), as the macro starts.

| figure (schematic, code 31) | tt | slow_cold | fast_hot |
|---|---|---|---|
| bn, mV | 335.8 | 418.1 | 217.9 |
| Vr = VDD - n1, mV | 149.3 | 127.4 | 161.8 |
| A0 offset n1 - t7, mV | 1.36 | 1.12 | 3.31 |
| loop gain at DC, dB | 41.1 | 41.1 | 41.4 |
| unity-gain frequency, kHz | 101.8 | 74.1 | 120.6 |
| phase margin, degrees | 137.6 | 140.3 | 139.4 |

The bench sets gmin to 1e-15 S: at the default 1e-12 S the divider's 3 pA at slow_cold leaked
away and Vr read 163 mV in place of 127 mV.

Codes 0 and 16 (before the start-up fix below) gave 142 to 146 degrees.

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
