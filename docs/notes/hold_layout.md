# Hold core: layout

The hold core (cells/hold_core.spice) is drawn by `scripts/layout/hold_core.py`, which reads the
devices and their sizes from the netlist at each run and places them by role (the table at the
head of the script). MOS devices and cap_cmim are the kit's PCells (KLayout, library SG13_dev);
taps, gate contacts, wells, thick oxide and all wiring are drawn with gdstk 1.0.2. `make -f
mk/layout.mk hold-core-layout` writes build/layout/hold_core.gds and
build/layout/hold_core_lvs.spice, the netlist without its XCW_ wire estimates, which signoff
compares with (it refuses the ideal cparasitic elements). The output is the same byte for byte
from run to run. Picture: docs/hold_core_layout.png (`make -f mk/layout.mk hold-core-png`).

Every figure below is from the netlist of this note's date (all sizes as in
cells/hold_core.spice then: M0/M1 units 18/4 um, pair 72/24, NMOS mirrors 30/135, PMOS mirror
50/50, Mc 0.15/300, Chold 6 x 70 x 70 um).

## Floorplan

Rows of devices, bottom to top; each row has a channel below it (sources, drains, taps) and one
above it (gates), Metal1 stubs into Metal2 tracks. Nets that leave a channel climb on Metal3
spines: the ports, VSS and bn2 in a corridor on the left edge (port labels on Metal3 at its foot,
bn2 between VDD and VSS), the others among their own pins.

| row | devices | pattern |
|---|---|---|
| 1, 2 | MQ1, MQ2 in quarters of 12.5/50 um; MT as four 8/4 um parts and MQ2E at the end of row 1; NWell on VDD | row 1: Q1 Q2 Q1 Q2, row 2: Q2 Q1 Q2 Q1 |
| 3 | MP1, MP2 in quarters of 18/24 um; NWell on ta | P1 P2 P1 P2 P2 P1 P2 P1 |
| 4 to 7 | MN1 to MN4 in halves of 15/135 um | [N1 N2] [N3 N4] [N4 N3] [N2 N1] |
| 8, 9 | the 40 mirror units and a dummy at each row end; beside row 8 the lv logic (NMOS, then PMOS in a VDD well), beside row 9 the cascodes MKL, MKH, the switches and the enables | below |
| 10 | Mc, 300 um long, in its own NWell on bn1 | |

Chold: six cap_cmim in a 3 by 2 grid over rows 1 to 6 and part of 7 (x 20 to 233.6 um, y 1
to 143.4 um). Bottom plates (Metal5) abut into one plate on bn2; top plates (TopMetal1) are
joined and taken through TopVia1 to a Metal5 island on VSS at the left. Under the plate, and
3 um beyond it, a Metal4 comb on VSS shields bn2 from the rows' wires: strips up to 28 um wide
(Slt.c: no wider than 30 um without slits) joined by a bar on the right, with their 1 um gaps
inside device bands, where no Metal2 track runs. No spine of another net passes over a device
whose gate is bn2.

Every PMOS band has an n+ well tie along its bottom (LU.a: 20 um to any P+ Activ), which is why
a PMOS part is at most 18 um wide; substrate and well tap columns stand at the ends of each
group, placed symmetrically in the matched rows.

## Common centroid of the mirror

Two rows of 20 units, point-symmetric about the array's centre (unit (r, c) belongs to the same
device as (1-r, 19-c)), so each device's centroid is the array's in x and in y. A = M0, L = M1L,
H = M1H, d = dummy (gate, source and drain on VSS):

    row 9:  d A L H A A L H A A L H A A L H A A L H A d
    row 8:  d A H L A A H L A A H L A A H L A A H L A d

Each row holds 10 M0, 5 M1L and 5 M1H units. The series stacks run as a snake: M1L_0..4 (and
M1H_0..4) left to right in row 8, M1L_5..9 right to left in row 9, so each inner node is a short
Metal2 track and the turn (l5, h5) one Metal3 jump. M1L and M1H stand side by side everywhere,
so the live and the held copy see the same gradient.

## Results

| figure | value | command |
|---|---|---|
| size, area | 313.8 x 219.6 um, 68,888 um2 (CELL.area_um2) | `python3 scripts/layout/hold_core.py`; `signoff run signoff/hold_core.toml` |
| DRC | 0 violations: the kit's deck (FEOL, BEOL) and its maximal deck, one thread; density and antenna rules not run (signoff's notes) | `signoff run signoff/hold_core.toml` |
| LVS | match: 74 devices and 9 ports (Magic and netgen, parallel parts merged, dummies dropped) | same run |
| wiring capacitance | 6658 fF in all (CELL.wiring_fF) | same run, and `signoff extract signoff/hold_core.toml hold_core` |
| held mirror ratio Iref / I(iheld), extracted | 197.64 tt, 198.49 slow_cold, 196.73 fast_hot (row 195 to 205) | same run (spec/values.csv) |
| the same, schematic | 197.65, 198.50, 196.74; ratio_live 197.62, 198.47, 196.72 | `signoff sim signoff/hold_core.toml mirror --corner tt,slow_cold,fast_hot --schematic` |
| planted fault hold_cap_top_via | caught by LVS (Chold's top plate off VSS) | same run (faults) |

The row (benches/blocks/hold_mirror.sp) drives 29.4 nA into bn, presets bn2 to bn, and loads
ilive and iheld with the ramp's 32/4 um reference diode; extraction moves the ratio by less than
0.02%. Its 0.9% spread over the corners is the circuit's, on the schematic too.

Extracted capacitance of some nets (fF, each net's couplings to all others summed) against the
schematic's estimates. Magic's IHP deck counts 0.0955 fF per um2 of gate area as poly-to-body
capacitance (a single 15/135 um device extracted alone: 193 fF gate to substrate), which the
PSP model already holds: 2649 fF of the 6658 fF, listed apart on the gate net (the body net
carries the same).

| net | extracted | of it gate area | estimate (XCW_) |
|---|---|---|---|
| bn | 496 | 206 | 30 |
| bn2 | 2565 (2286 to VSS: the plate over the shield) | 238 | 20 |
| bn1 | 80 | 0 | 10 |
| ta | 420 (330 the pair's gates over its well) | 0 | 5 |
| x1 | 1006 | 774 | 5 |
| gn2 | 913 | 774 | 3 |
| q1 | 722 | 478 | 3 |
| g2 | 246 | 165 | 2 |
| x2, dl, dh | 105, 35, 31 | 0 | 5, 2, 2 |
| ilive, iheld | 76, 83 | 0 | none |

Couplings into bn2 from the switched nets: guard 0.46 fF, p1b 0.42 fF, p1 0.27 fF, sn3 0.21 fF,
sq2 0.19 fF, sn4 0.18 fF (before the shield p1b was 2.6 fF, a 71 uV step on 44 pF at each P1
edge). guard and p1 come mostly from their tracks in the mirror rows' gate channels, which run
beside bn2's (with VSS and bn between) for about 120 um.
The shield adds about 2.0 pF from bn2 to VSS (294 fF before it), about 5% more Chold.

## Open

- bn1 is Mc's well: about 1,000 um2 of NWell on bn1 (with its tie strip) has a junction to the
  substrate that no netlist holds (Magic extracts no well diode). Its
  leakage into bn1 at fast_hot should be checked against the 1 pA budget.
- The signoff configuration reads build/layout/hold_core.gds and hold_core_lvs.spice: run
  `make -f mk/layout.mk hold-core-layout` first. Once cells/hold_core.spice drops its XCW_ lines,
  LVS can read it directly.
- No LEF is written (signoff's lef check is N/A); the ports are labels on the Metal3 spines at
  the cell's left edge, bottom.
