# Crossings: the settled blocks between the signed-off corners

The signed-off corners move process, supply, temperature and passives together: tt (1.2 V,
27 C), slow_cold (ss, 1.0 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives).
A block can hold at all three and still fail where they are pulled apart. The crossings are four
such cases, each the shortest bench of a settled block:

| case | MOS | VDD | temperature | resistors, capacitors | `scripts/block.py` flags |
|---|---|---|---|---|---|
| slow and cold at the highest supply | ss | 1.32 V | 0 C | wcs | `--corner slow_cold --vdd 1.32` |
| fast and hot at the lowest supply | ff | 1.0 V | 70 C | bcs | `--corner fast_hot --vdd 1.0` |
| slow transistors, fast passives | ss | 1.0 V | 0 C | bcs | `--corner slow_cold --passives bcs` |
| fast transistors, slow passives | ff | 1.32 V | 70 C | wcs | `--corner fast_hot --passives wcs` |

`--passives` swaps the resistor and capacitor libraries only (cornerRES, cornerCAP); the HBT and
diode libraries stay with the corner. The cases and benches are CROSSING_CASES and
CROSSING_BENCHES in scripts/block.py; the suite counts a run as failed when it stops, prints no
figure, or prints fail != 0.

## Runs

Every figure on this page is from a schematic simulation (kit models as shipped, estimated wire
capacitance in the cells, no extracted layout), run once outside CI with the suite, two ngspice
runs at a time at most, one thread each:

    python3 scripts/block.py --suite-crossings vddl_reg_load.sp        # build/crossings/suite_vddl_reg_load.log
    python3 scripts/block.py --suite-crossings comparator_hi_ramp.sp comparator_lo_ramp.sp \
        ramp_sources.sp sr_latch_logic.sp oscillator_period.sp bias_start.sp stab_bias.sp \
        por_threshold.sp level_up_floor.sp hold_mirror.sp             # build/crossings/suite_main.log
    python3 scripts/block.py --suite-crossings level_up_switch.sp      # build/crossings/suite_level_up_switch.log
    python3 scripts/block.py --suite-crossings stab_bias.sp            # build/crossings/suite_stab_bias.log

The stab_bias rows below come from the last of these, a later run of that bench alone on the
cells of commit 0d6c355 (divider units at 4/5 among the changes since the others ran); the first
three suites gave the rest. The first two ran side by side; the third ran after the first,
because the level shifter's switching bench takes its VDDL from the regulator's run at the same
case (CROSSING_VDDL). Every
suite run exited 0: no run stopped and no bench reported fail != 0. Each run's deck and log are under
build/blocks/BLOCK/BENCH_CASE/ (for example build/blocks/oscillator/oscillator_period_fast_hot_1.0V).
The SHA-256 of every cell and bench at the start is in build/crossings/inputs.sha256. The hold
cells were split into three files (hold_mirror, hold_node, hold_amp) after hold_mirror.sp,
bias_start.sp and stab_bias.sp had run; those three were run again on the split files
(build/crossings/suite_rerun_hold_cells.log) and gave the same figures to every printed digit.

VDDL per case, from vddl_reg_load.sp in the first suite run (3/8 VDD plus the regulator's
offset): 0.570, 0.467, 0.449 and 0.586 V. level_up_switch.sp ran at those values.
sr_latch_logic.sp and oscillator_period.sp keep their own VDDL of 0.55 V; sr_latch_logic.sp run
separately at the regulator's VDDL for each case gave the same delays within 0.02 us and the same static
currents within 0.2 pA (build/crossings/scratch_sr_latch_logic_regulator_vddl.log).

## Results (schematic)

Budgets are those the notes give: 0.1 ms comparator delay per crossing (docs/notes/oscillator.md),
period 78 to 143 ms at mid code and phase margin of at least 45 degrees and bias start-up within
10 ms (the specification), held mirror ratio 195 to 205 (docs/notes/hold_layout.md), and for the
VDDL domain: the reset must assert above the level shifter's floor and release below VDDL less its
clock-edge dip (docs/notes/vddl.md). "fail" is the bench's own flag; benches without one
(bias_start, stab_bias, hold_mirror) count as failed only when they stop or print nothing.

| block | bench | figure | ss 0 C 1.32 V | ff 70 C 1.0 V | ss 0 C 1.0 V, bcs | ff 70 C 1.32 V, wcs | held |
|---|---|---|---|---|---|---|---|
| comparator_hi | comparator_hi_ramp.sp | delay, us | 67.7 | 89.1 | 82.0 | 80.1 | yes: fail 0, under 100 us |
| | | static trip, mV | -0.04 | -0.28 | -0.06 | -0.20 | |
| | | release after the ramp recrosses, us | 111 | 75 | 115 | 79 | |
| | | idle / average current, pA | 106 / 176 | 115 / 161 | 79 / 141 | 144 / 201 | |
| | | cin, fF | 487 | 523 | 508 | 500 | |
| comparator_lo | comparator_lo_ramp.sp | delay, us | 63.6 | **110.3** | 82.7 | 93.9 | **no at ff 70 C 1.0 V**: fail 0, but 110 us against 100 us |
| | | static trip, mV | +0.16 | +0.12 | +0.17 | +0.14 | |
| | | release after the ramp recrosses, us | 38 | 39 | 44 | 32 | |
| | | idle / average current, pA | 156 / 247 | 264 / 307 | 110 / 189 | 312 / 366 | |
| | | cin, fF | 212 | 218 | 211 | 225 | |
| ramp | ramp_sources.sp, held=1 | charge / discharge current over reference | 0.9999 / 1.000 | 1.003 / 1.003 | 0.9998 / 1.000 | 1.002 / 1.002 | yes: fail 0 (within 1%, off paths under 0.1% of Iosc) |
| | | charge / discharge within 1%, V | 0.07-1.19 / 0.13-1.25 | 0.05-0.85 / 0.15-0.95 | 0.05-0.85 / 0.10-0.95 | 0.07-1.12 / 0.13-1.25 | |
| | | off leak into C1, charge / discharge / clamp, fA | 1.6 / 2.8 / 0.00 | 103 / 21 / 15 | 2.1 / 3.4 / 0.00 | 103 / 20 / 14 | |
| sr_latch | sr_latch_logic.sp | s to dir / clk / clk_l, us | 0.25 / 0.30 / 0.26 | 0.32 / 0.39 / 0.33 | 0.55 / 0.72 / 0.57 | 0.16 / 0.19 / 0.17 | yes: fail 0 (truth table, reset, arming) |
| | | static current set / reset, pA | 0.01 / 0.34 | 77 / 85 | 0.01 / 0.17 | 2.5 / 12 | |
| | | charge on a 20 us falling s, fC | 30 | 33 | 16 | 193 | |
| oscillator | oscillator_period.sp | period, ms | 112.250 | 93.219 | 93.232 | 112.375 | yes: fail 0, in 78 to 143 ms |
| | | first rising clk edge, ms | 87.95 | 71.82 | 75.23 | 85.66 | |
| | | tc (period - 2 C1 dV / Iosc), ms | 0.689 | 0.949 | 0.855 | 0.918 | |
| | | loop delay at t6 / t2, us | 67 / 59 | 89 / **103** | 88 / 78 | 79 / 90 | **no at ff 70 C 1.0 V**: t2 loop 103 us against 100 us |
| | | C1 from the mid-swing slope, pF | 13.67 | 11.34 | 11.33 | 13.69 | |
| | | ramp swing, mV | 663.9 | 503.8 | 503.3 | 664.4 | |
| | | VDD current over a period, pA | 897 | 820 | 698 | 1033 | |
| bias loop | bias_start.sp (code 16) | bias loop current, nA | 31.8 | 30.8 | 30.4 | 35.1 | yes: ran, settles within 10 ms |
| | | settling from power-up / after a hold, ms | 1.36 / 1.33 | 0.030 / 0.030 | 6.54 / 4.80 | 0.024 / 0.024 | |
| bias loop | stab_bias.sp (code 31) | phase margin, degrees | 51.0 | 50.1 | 51.5 | 48.4 | yes: ran, at least 45 degrees |
| | | loop gain at DC, dB / unity-gain frequency, kHz | 41.5 / 121.7 | 37.0 / 95.3 | 41.0 / 106.7 | 37.9 / 111.0 | |
| | | bn / Vr, mV | 426.4 / 164.5 | 206.4 / 120.9 | 424.8 / 125.7 | 209.3 / 161.3 | |
| | | A0 offset n1 - t7, mV | 1.39 | **4.19** | 1.11 | 3.80 | **no at ff 70 C 1.0 V**: 0.91 mV change from 1.32 V (3.28 mV, scratch run below) against the 0.3 mV change budget |
| vddl_reg | vddl_reg_load.sp (tap 3) | VDDL, V | 0.5696 | 0.4667 | 0.4485 | 0.5857 | yes: fail 0 |
| | | above the tap (3/8 VDD), mV | 74.6 | 91.7 | 73.5 | 90.8 | |
| | | dip at the first rising / falling clock edge, mV | 12.0 / 6.6 | 12.9 / 7.8 | 10.6 / 6.2 | 15.8 / 10.2 | |
| | | load / own current, nA | 0.071 / 0.020 | 136.8 / 0.124 | 0.042 / 0.003 | 151.6 / 0.368 | |
| | | start-up after a 10 us ramp / settled within 20 mV, ms | 0.018 / 10.5 | 0.006 / 0.52 | 0.72 / 1.85 | 0.000 / 0.065 | |
| | | overshoot, mV | 54 | 0.01 | 13 | 33 | |
| por | por_threshold.sp | release / assert, VDDL rising / falling, V | 0.393 / **0.322** | 0.222 / 0.185 | 0.357 / 0.267 | 0.265 / 0.229 | fail 0; see the margins below |
| | | hysteresis, mV | 71 | 37 | 89 | 37 | |
| | | EN low / high to rst_n, us | 0.7 / 0.7 | 0.7 / 0.7 | 0.9 / 0.9 | 0.6 / 0.6 | |
| | | static current, pA | 12.9 | 184 | 3.4 | 357 | |
| level_up | level_up_floor.sp | floor: lowest VDDL that flips within 1 ms, V | **0.34** | 0.12 or lower (the bench's last step) | 0.26 | 0.16 | fail 0; see the margins below |
| level_up | level_up_switch.sp, VDDL as above | delay, in falling / rising, us | 0.09 / 0.31 | 0.04 / 0.33 | 0.51 / 1.44 | 0.02 / 0.15 | yes: fail 0 |
| | | static current from VDD, in low / high, pA | 1.9 / 1.9 | 800 / 805 | 1.1 / 1.1 | 857 / 862 | |
| | | static current from VDDL, in low / high, pA | 0.59 / 0.16 | 173 / 901 | 0.15 / 0.14 | 207 / 988 | |
| VDDL margins | por_threshold.sp and level_up_floor.sp | POR assert minus floor, mV | **-18 to +2** | 65 or more | 7 to 27 | 69 to 89 | **no at ss 0 C 1.32 V** |
| | por_threshold.sp and level_up_floor.sp | release margin: POR release minus floor, mV | 53 or more | 102 or more | 97 or more | 105 or more | yes |
| | vddl_reg_load.sp and por_threshold.sp | VDDL less the rising-edge dip, minus the POR release, mV | 164 | 232 | 81 | 305 | yes |
| hold core | hold_mirror.sp | held / live mirror ratio | 197.26 / 197.23 | 196.53 / 196.52 | 197.39 / 197.35 | 196.49 / 196.48 | yes: ran, in 195 to 205 |
| | | bn, mV / bn2 - bn, uV | 434.8 / -5.8 | 220.9 / -3.4 | 434.8 / -7.0 | 220.9 / -2.8 | |

The floor is found in steps of 20 mV (0.02 V below each passing step failed), so each margin
against it is a range: at ss 0 C 1.32 V the floor lies between 0.32 and 0.34 V, and the assert at
0.322 V is at most 2 mV above its lowest possible value. The assert ranges above use the step
that passed and the step that failed; the release margins use the step that passed, so they are
the least the floor allows.

## Failures (schematic)

**comparator_lo is slower than 0.1 ms at ff 70 C 1.0 V.** comparator_lo_ramp.sp: 110.3 us;
in the oscillator (oscillator_period.sp) the loop delay at t2 is 103.0 us. The other three crossings
meet the budget (63.6 to 93.9 us), as do the three corners (80, 90 and 86 us in
docs/notes/oscillator.md). The cause is not shown by these runs. What they show: at ff 70 C the
delay rises as VDD falls (86 us at fast_hot, 1.32 V with bcs passives, in the notes; 110.3 us at
1.0 V with bcs passives here), and the benches' Iosc, and so the ramp's slope, is proportional to
VDD, so at 1.0 V the ramp builds overdrive 24% more slowly. A delay that follows 1/slope would go
from 86 us to 114 us, close to the 110 us found; that is a hint, not a traced cause. docs/notes/oscillator.md already
lists this delay (110 us in its bench) among its open problems. No cell was changed.

**The POR asserts below the level shifter's floor at ss 0 C 1.32 V.** por_threshold.sp: the
reset asserts at VDDL = 0.322 V; level_up_floor.sp: the shifter flips within 1 ms at 0.34 V but
not at 0.32 V. Two scratch runs of level_up_switch.sp at that case with VDDL = 0.33 and 0.322 V
(`python3 scripts/block.py level_up_switch.sp --corner slow_cold --vdd 1.32 --param vddl=0.33`, logs
build/crossings/scratch_level_up_switch_*) saw neither edge within the bench's 380 us windows: the
output stayed at 1.32 V, with 8.5 nA drawn from VDD at 0.33 V while the input was held low. So on a falling VDDL
the shifters stop following the sequencer before the reset asserts, for up to 18 mV of VDDL.
Cause, from these runs: the limiter PMOS in series with each cross-coupled PMOS has its gate on
the VDDL input, so its Vsg is VDD - VDDL, about 1.0 V here, and its current grows with VDD. The
two stacked lv pull-downs see only VDDL. At ss 0 C the floor rises by 80 mV from 1.0 to 1.32 V
(0.26 to 0.34 V; the cell has no resistor or cap_cmim, so the bcs run at 1.0 V is the slow_cold
floor), while the POR's assert level rises by only 55 mV (0.267 to 0.322 V). At ss 0 C 1.0 V the
margin is 7 to 27 mV. No cell was changed.

**A0's offset changes by 0.91 mV between 1.0 and 1.32 V at ff 70 C.** stab_bias.sp (code 31):
4.19 mV at ff 70 C 1.0 V (this suite) against 3.28 mV at fast_hot (a scratch run of the same netlist,
`python3 scripts/block.py stab_bias.sp --corner fast_hot`, build/crossings/scratch_stab_bias_fast_hot.log).
The budget is a change of 0.3 mV from 1.0 to 1.32 V (review R10, README), and its own run is
core_sequence.sp at tt (1.196 to 1.449 mV). core_sequence.sp was not run at ff 70 C here, so the
figure above is stab_bias's, at code 31. At ss 0 C the same pair gives 1.12 mV at 1.0 V
(scratch_stab_bias_slow_cold.log) and 1.39 mV at 1.32 V (this suite): 0.27 mV. The cause is not
found from these runs. docs/notes/bias.md links the offset at fast_hot (3.3 mV against 1.36 mV at
tt) with the start-up's sense node; that link is not checked at 1.0 V.

## Other findings (no budget in the notes)

- tc is 0.689 ms at ss 0 C 1.32 V and 0.949 ms at ff 70 C 1.0 V, so it spreads by 0.26 ms over
  the four crossings, against 0.038 ms over the three corners (docs/notes/oscillator.md). The notes
  take tc out with the trim and give no budget for its spread. Over supply at one process and
  temperature the period moves by -0.17% at ss 0 C (112.442 ms at 1.0 V in the notes' slow_cold
  column, 112.250 ms at 1.32 V here) and by +0.02% at ff 70 C (93.201 and 93.219 ms).
- sr_latch_logic.sp at ff 70 C 1.0 V draws 77 / 85 pA static (set / reset), against 2.5 / 12 pA
  at ff 70 C 1.32 V. The cause is not traced. In the oscillator at the same case the latch takes
  14 pA averaged over a period.
- vddl_reg_load.sp at ss 0 C 1.32 V takes 10.5 ms after the ramp to settle within 20 mV, after a 54 mV
  overshoot (1.85 ms at ss 0 C 1.0 V). That is still inside the bench's 30 ms before reset
  release.
- level_up_floor.sp at ff 70 C 1.0 V passes its last step (0.12 V), so the floor there is 0.12 V
  or lower; the margins there are lower bounds.
