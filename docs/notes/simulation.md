# Simulation of the whole macro: options, speed and run times

All figures here are schematic simulations (no layout is extracted into these benches; the command
benches get the hold core's schematic from signoff too, docs/design-notes.md), on the
kit's models as they are, one ngspice thread a run. Each names its run. "Batch" runs are the
deck with model.ngspice.corner_header(CORNER) in place of signoff's header, the project's cells
and the kit's standard cells included, run with `ngspice -b`; CPU time is the ngspice child's
user plus system time (wait4). `signoff sim` times are user plus system of the whole command
(/usr/bin/time), wall time beside them.

## The two decks and the command benches

- `whole` (benches/whole.sp): everything in transistors, the synthesised sequencer too (694
  transistors in 47 kit cells, against about 340 in the analog blocks). It carries the hold-power
  row, so the sequencer's own leakage must be in it.
- The co-simulated deck (benches/cosim/macro.sp) and the command benches (supply, trim, trimmed,
  en_release; model/macro.py): the sequencer's logic in Icarus through d_cosim, kit buffers in
  transistors on its pins. The logic's own leakage is not in these runs.
- VDDL / VDD for the bridges is set in one place, `.param vddl_ratio=0.44` in
  benches/cosim/sequencer_cosim.spice (0.530 V at 1.2 V, tt, vddl_reg_load.sp). macro.sp uses it
  directly and model/macro.py reads it from there (VDDL_RATIO).

## Options and why

| deck | options | why |
|---|---|---|
| `whole` | gear, maxord 1, reltol 1e-4, abstol 1e-15, chgtol 1e-15, KLU, maxstep 1 ms | gear of order 2 stops at the POR decision at slow_cold and at trips elsewhere at 1 ms to 50 us steps (below); chgtol 1e-16 spent about 2,400 points of 10 to 30 ps on each hv logic edge, and 1e-15 cuts the CPU time by 35 to 55% with the period and READY within 0.1% (docs/design-notes.md, Simulation of the whole macro) |
| co-simulated (macro.sp, model/macro.py) | gear (order 2), reltol 1e-4, abstol 1e-15, chgtol 1e-16, maxstep 50 us | with maxord 1 ngspice aborts at the end of a run with XSPICE elements; reltol 1e-3 stopped at 0.23 s and maxstep of 500 us or more stopped (earlier netlist, tt); chgtol 1e-15 stopped `trimmed` at tt, 0 C, 1.32 V (a 200 us step across a comparator_lo trip), and 200 us steps left the period 0.19% short of a tight run (below) |
| co-simulated, supply step | VDD follows the stepped source through a 1 ms first-order filter (model/macro.py, SUPPLY_TAU_S) | a step between two time points stopped `supply` at fast_hot |

Robustness on the present netlist (runs of this note):

- `whole`, gear order 2 with the co-simulated deck's options, slow_cold: 'timestep too small' at
  2.33 ms, every node NaN (`set ngdebug`), at the POR decision (d falling through 0.5 V, valid
  leaving 0 V) crossed in one 200 us step. Same event without the sequencer (2.28 ms) and with
  the lv gate current off (2.40 ms); ran through with maxstep 20 us (to 0.11 s, where the run was stopped unfinished).
  Details in docs/design-notes.md, "Simulation of the whole macro". Not fixed.
- `whole`, landed options, slow_cold, batch, first 0.3 s: finished (801 CPU-s, 26274 accepted
  and 23970 rejected points). The earlier stop at 0.10 s did not recur on this netlist.
- Co-simulated deck, slow_cold, batch, full 1.3 s: finished. period_ms 120.648, ready_s 0.9176,
  power_nw 0.933 (buffers only, no logic leakage), 274.0 CPU-s, 22506 accepted and 7689 rejected
  points. Three 'Error: time reversal ... in Icarus Shim VPI!' lines (92.2 ms, 917.6 ms,
  1037.9 ms), which this batch run survives and a command bench does not (next item).
- trimmed (command bench), slow_cold at 1.0 V, 0 C: stopped by such a line 74.7 ms into its
  second run (docs/design-notes.md). Open.
- supply at fast_hot stopped in CI at 0.900 s: VDD was stepped 0.32 V between two time points
  (`alter` at a stop), every node NaN at the first try after it. The step now reaches VDD
  through a 1 ms filter (model/macro.py); the run goes through (figures in the table below).
- trimmed at tt, 0 C, 1.32 V stopped in CI at 0.324 s: a 200 us step across a comparator_lo
  trip, where o1's charge is under chgtol 1e-15, ran Newton to NaN, and ngspice retries from
  that iterate. chgtol 1e-16 carries it; 50 us steps make the period match a tight run (above).
  Both in docs/design-notes.md, Simulation of the whole macro.
- With the hold core's extraction in a scratch netlist, supply at fast_hot stopped at 0.811005 s,
  just after the REFRESH source was changed at a stop (the end of the refresh request). Open: the
  pin changes of model/macro.py other than EN and VDD are still steps between two time points.
- Not run on the present netlist: `whole` and the co-simulated deck at tt and fast_hot over their
  full span, and the command benches other than trim and trimmed. Nothing here is verified at
  all three corners.

Tight-run comparison of the present co-simulated options (chgtol 1e-16, maxstep 50 us), on the
run that stopped in CI: `trimmed`'s second run, code 15, tt, 0 C, 1.32 V, the bench's own netlist
(schematic hold core), through model/macro.py from a scratch driver. First hold period and READY:
100.8492 ms and 0.769019 s (421 CPU-s) against 100.8503 ms and 0.769018 s for a tight run
(reltol 5e-5, chgtol 1e-17, maxstep 50 us; 609 CPU-s): within 0.001% and 1 us. The former
maxstep of 200 us gave 100.6625 ms (0.19% short) with chgtol 1e-16 and 100.6627 ms with 1e-17, so
chgtol moves nothing and the 200 us step was the error; the earlier check at tt on the earlier
netlist (0.003% at 50 us) no longer held. Every co-simulated period of the old options is about
0.17% short: the trim step at tt, 27 C, 1.2 V gives 102.8811 ms now against 102.7066 ms. Hold
power was not compared (these runs do not print it). Details: docs/design-notes.md, Simulation of
the whole macro.

## Speed: `make speed`

`make speed` (mk/speed.mk, scripts/speed.py) runs each deck from power-up over 0.3 s at tt,
slow_cold and fast_hot, two runs at a time, and judges the slowest corner against its goal
(co-simulated 100, `whole` 500 CPU-s per simulated second), with the ratio to the landed `whole`
deck's 3,440. The figures of this section are of the present netlist and options (the
co-simulated deck with 50 us steps and chgtol 1e-16; `whole` with backward Euler and chgtol
1e-15), `make speed` of commit 5f7d169, run beside the last 25 minutes of that commit's CI run on
the same 8 cores (schematic hold core, build/speed/speed.log; the rates are some per cent high
for the runs beside them):

    cosim fast_hot: 0.3 s simulated in 124.5 CPU-s: 415 CPU-s per simulated s, 8.3x faster than the landed 3440; 14199 accepted and 3285 rejected points, 45563 iterations
    cosim slow_cold: 0.3 s simulated in 155.0 CPU-s: 517 CPU-s per simulated s, 6.7x faster than the landed 3440; 13157 accepted and 3045 rejected points, 41676 iterations
    cosim tt: 0.3 s simulated in 119.0 CPU-s: 397 CPU-s per simulated s, 8.7x faster than the landed 3440; 13658 accepted and 3120 rejected points, 43603 iterations
    whole fast_hot: 0.3 s simulated in 623.6 CPU-s: 2079 CPU-s per simulated s, 1.7x faster than the landed 3440; 15170 accepted and 13799 rejected points, 82349 iterations
    whole slow_cold: 0.3 s simulated in 537.8 CPU-s: 1793 CPU-s per simulated s, 1.9x faster than the landed 3440; 13613 accepted and 12070 rejected points, 73598 iterations
    whole tt: 0.3 s simulated in 576.8 CPU-s: 1923 CPU-s per simulated s, 1.8x faster than the landed 3440; 14844 accepted and 13553 rejected points, 80616 iterations
    cosim: slowest corner slow_cold, 517 CPU-s per simulated s (goal 100: missed), 6.7x faster than the landed 3440
    whole: slowest corner fast_hot, 2079 CPU-s per simulated s (goal 500: missed), 1.7x faster than the landed 3440

The co-simulated deck gave the same points and iterations as in `make speed` of commit 33a5cb4
(357 CPU-s per simulated second at slow_cold beside fewer runs); its rate here is the machine's
load. `whole` takes about half the points and iterations of chgtol 1e-16 (29346 accepted, 27038
rejected and 150835 iterations at fast_hot in that run, 2,839 CPU-s per simulated second). Where
the co-simulated deck's time goes (a scratch run at tt over 1.3 s, schematic hold core, batch):
82% is device evaluation; about half the points are 50 us steps between events, and each clock
edge takes some 450 points of about 1 ns over 0.5 us, where the latch, the ramp's direction
logic and comparator_lo's output switch. The period moves with the maximum step, about -0.06%
from 50 to 100 us and -0.15% to 200 us at tt (102.644, 102.585 and 102.492 ms; 491, 399 and
370 CPU-s), and the CLK edges of the programming phases only by 2 to 7 us: the error is in the
programmed hold node rather than in the ramp, and the step stays 50 us.

## Run times of the whole-macro benches

| bench | corner (at) | simulated s | CPU s | wall s | finished | figures printed | run |
|---|---|---|---|---|---|---|---|
| trim | slow_cold (27 C, 1.2 V) | 2.60 | 543.9 | 545 | yes | mid_period_ms 124.853, code 6, trimmed_period_ms 100.987, residual_pct 0.987 | `signoff sim signoff/sleep_timer.toml trim --corner slow_cold --samples 0 -j 1` |
| trimmed | slow_cold (0 C, 1.0 V) | 1.30 + 0.075 | 323.6 | 324 | no: 'time reversal' 74.7 ms into the second run | mid_period_ms 124.853, code 6 | `signoff sim ... trimmed --corner slow_cold --at vdd=1.0 --at temp=0 --samples 0 -j 1` |
| trimmed, old options (chgtol 1e-15, 200 us) | tt (27 C 1.2 V, then 0 C 1.32 V) | 1.0 + 0.324 | 288.4 | 289 | no: 'timestep too small' at 0.323622 s of the second run, as in CI | mid_period_ms 102.7066, code 15 | `signoff sim ... trimmed --corner tt --at vdd=1.32 --at temp=0 --samples 0 -j 1` |
| trimmed, chgtol 1e-16, 200 us | the same | 1.0 + 1.0 | 655.9 | 658 | yes | mid_period_ms 102.7069, code 15, period_ms 100.6625, error_pct 0.6625 | the same command |
| trimmed, present options | the same | 1.0 + 1.0 | 867.2 | 869 | yes | mid_period_ms 102.8811, code 15, period_ms 100.8492, error_pct 0.8492 | the same command |
| supply, old options, ideal step | fast_hot (27 C) | 0.90 | 216.5 | 217 | no: 'timestep too small' at 0.90002 s, just after the step, as in CI | none | `signoff sim ... supply --corner fast_hot --samples 0 -j 1` |
| supply, 1 ms filter, old options | fast_hot | 2.01 | 444.0 | 444 | yes | low 82.288, high 82.561 ms, change_pct 0.3318 | the same command |
| supply, present deck | fast_hot | 2.01 | 833.0 | 835 | yes | low 82.4032, high 82.6630 ms, change_pct 0.3153 | the same command |
| supply, present deck | tt | 2.31 | 777.2 | 778 | yes | low 102.8897, high 102.8680 ms, change_pct -0.0211 (CI, old options: -0.031) | `signoff sim ... supply --corner tt --samples 0 -j 1` |
| en_release | | | | | not run | | |
| whole (landed options) | slow_cold | 0.30 | 800.9 | 801 | yes (span cut to 0.3 s) | none: the edges come later | batch, benches/whole.sp, `.tran` stop 0.3 |
| whole (landed options) | tt / fast_hot | 1.30 | about 3,420 / 4,440 | 57 / 74 min | yes | period 104.84 / 81.55 ms, READY 0.813 / 0.641 s | signoff run of CI, earlier netlist (README) |
| co-simulated deck | slow_cold | 1.30 | 274.0 | 275 | yes (3 time reversals, survived) | period_ms 120.648, ready_s 0.9176, power_nw 0.933 | batch, benches/cosim/macro.sp |

All rows above that name `signoff sim` simulate the hold core's schematic (signoff's netlist for
these command benches). The present options (50 us steps, chgtol 1e-16) cost 32% (trimmed at tt)
to 88% (supply at fast_hot) more CPU time than the old ones; the CI budget below is of the old
options and is now short by as much.

In the command benches the run is stopped every 0.1 s to count edges (model/macro.py), so each
costs more than a batch run of the same span: trim took 209 CPU-s per simulated second at
slow_cold against 211 for the batch co-simulated deck over 1.3 s.

## CI budget

What CI would spend on these benches at the present rates (CPU seconds; one thread a run):

| bench | runs in the spec | CPU s a run | total CPU s | basis |
|---|---|---|---|---|
| whole | 3 corners | 2,169 / 2,055 / 1,892 (tt / slow_cold / fast_hot) | 6,116 | chgtol 1e-15: `signoff sim ... whole` runs of commit 5f7d169's notes with a few runs beside them (fast_hot on the earlier layout; docs/design-notes.md) |
| trim | 3 corners + 10 mismatch samples | 544 | 7,070 | trim at slow_cold, measured (above) |
| trimmed | 3 corners x 4 of supply and temperature | about 545 | 6,540 | first run measured (1.3 s), second run of similar span |
| supply | 3 | about 565 | 1,700 | estimate: about 2.7 s simulated at 209 CPU-s/s |
| en_release | 3 | about 480 | 1,440 | estimate: about 2.3 s simulated over two runs |
| total | | | about 22,800 (6.3 core-hours) | against a budget of 3 core-hours; the CI run of commit 5f7d169 spent 680 CPU-minutes of user time (11.3 core-hours) with every run beside seven others |

Where the time goes: `whole` 27%, trim 31%, trimmed 29%, the other two 14%. Ways to cut it
without easing a limit (item 5 applied):

1. A `whole` deck at 500 CPU-s per simulated second or less (goal of `make speed`): 6,116 to
   about 2,000 CPU-s. chgtol 1e-15 (applied) took it from 11,330. Gear of order 2 at 20 us steps
   with 10 pF on each pin ran tt and slow_cold in 23 and 27 minutes but had not finished fast_hot
   after 65 (docs/design-notes.md); at 50 us and more it stopped at trips.
2. trimmed repeats, for each of the 4 supply and temperature points of a corner, the same trim at
   27 C, 1.2 V (1.3 s simulated): finding the code once per corner saves 9 of 12 such runs,
   about 2,450 CPU-s. Not applied: benches share no results and write no cache (a command bench
   is one run of its own), so the code would have to come from a shorter step of the same run.
   A cache of the mid-code period was built and withdrawn for that reason.
3. The co-simulated benches at their goal of 100 CPU-s per simulated second would halve trim,
   trimmed, supply and en_release: about 14,300 to 7,150 CPU-s after item 2.
4. model/macro.py stops the run every 0.1 s and counts edges afterwards, so each measured period
   overshoots its edge by 0.05 s on average, and each resume starts the integration again.
   Running to just past the predicted edge (the previous period known) saves a few percent.

5. `whole` ends once its eleventh rising clock edge is in (checked at 0.95 s and every 0.1 s
   after), instead of running to 1.3 s at every corner: edge 11 comes near 0.9 s at fast_hot
   and 1.0 s at tt, so about a quarter of those two runs goes.

With items 1 to 3, about 9,200 CPU-s (2.5 core-hours); without item 1 or item 3 the budget is
not met.

Proposed `minutes` limits, measured wall time with about 1.5 times margin where a run was
measured: trim 15 (9.1 measured at slow_cold). The others are estimates until measured: trimmed
15, supply 15, en_release 15; `whole` with the landed deck 110 (74 measured at fast_hot on the
earlier netlist), 20 once a deck at the 500 goal exists.

## The CI run of commit 5f7d169

A clean clone with an empty HOME, `.ci/run` (exit 0, SIGNOFF OPEN with every failure on the
pending list): 95 minutes on the 8 cores, the spec group 5,706 s of it, 680 CPU-minutes of user
time. The runs of trim took 16 to 18 minutes each, those of trimmed 16 to 22 and supply 18 to
21, beside each other; `whole` took 36 minutes at tt from the start, and at slow_cold and
fast_hot it started 57 and 58 minutes in, behind the 28 co-simulated runs of trim, trimmed and
supply (signoff queues runs row by row), and took 33 and 35 minutes; en_release, queued after
them, ended last (slow_cold, 21 minutes). The CI run of the tree before it
(chgtol 1e-16 in `whole`, 57 to 76 minutes a corner) did not finish within 7200 s. Figures:
README and signoff/pending.

## The CI run of commit 09b2c38

A clean clone with an empty HOME, `.ci/run`: 88 minutes on the 8 cores, the sleep_timer spec
group 5,224 s of it. Signoff queues the runs row by row, so `whole` at slow_cold and fast_hot
started about 26 minutes in, behind trim, trimmed and supply, and fast_hot (about 61 minutes)
ended last. Every whole-macro bench ran at every corner; two co-simulated runs stopped with
'timestep too small' (trimmed at tt, 0 C, 1.32 V at 0.324 s; supply at fast_hot at 0.900 s;
both mended since: the supply step filter and the options above) and
stab_bias at tt and fast_hot did not finish within its 20 minutes. Figures: README and
signoff/pending.
