# Hold core: layout

The hold core (cells/hold_core.spice) is drawn by `scripts/layout/hold_core.py`, which reads the
devices and their sizes from the netlist at each run and places them by role (the table at the
head of the script). The netlist is hierarchical (hold_core holds xmir: hold_mirror, xnode:
hold_node, xamp: hold_amp); the generator flattens it while reading, naming a device xamp/XMP1
and an inner net xamp/ta as Magic and netgen do, and draws one flat cell. MOS devices and
cap_cmim are the kit's PCells (KLayout, library SG13_dev); taps, gate contacts, wells, thick
oxide and all wiring are drawn with gdstk 1.0.2. `make build/layout/hold_core.gds` writes
build/layout/hold_core.gds and build/layout/hold_core_lvs.spice, the netlist (all four
subcircuits) without its XCW_ wire estimates, which signoff compares with (it refuses the ideal
cparasitic elements); netgen flattens the three subcircuits and matches. The output is the same
byte for byte from run to run. Picture: docs/hold_core_layout.png (`make hold-core-png`).

Every figure below is from the netlist of this note's date (M0, M1L, M1H units hv 27/8 um, pair
72/24, tails 2 x 32/4, NMOS mirrors 60/135, PMOS mirror 50/50, Mc lv 0.15/500, the down element
Md lv NMOS 0.3/1.5, Chold ten cap_cmim of 70 x 70 um with the top plate on VSS).

## Floorplan

Rows of devices, bottom to top; each row has a channel below it (sources, drains, taps) and one
above it (gates), Metal1 stubs into Metal2 tracks. Nets that leave a channel climb on Metal3
spines: the ports, VSS and bn2 in a corridor on the left edge (port labels on Metal3 at its foot,
bn2 between VDD and VSS), the others among their own pins. Mc, 500 um long, sets the cell's
width; the matched groups take rows up to 560 um wide, so the NMOS mirror needs two rows, not
four. Each of those two rows has a p+ substrate tie strip along the bottom of its band and a
second one above its gates, between the gate contacts and the gate tracks (LU.b, below).

| row | devices | pattern |
|---|---|---|
| 1 | MQ1, MQ2 in quarters of 12.5/50 um, then MT and MTB as four 8/4 um parts each, MQ2E and the hv PMOS of the local logic; NWell on VDD | d Q1 Q2 Q1 Q2 Q2 Q1 Q2 Q1 d |
| 2 | MP1, MP2 in quarters of 18/24 um; NWell on ta | d P1 P2 P1 P2 P2 P1 P2 P1 d |
| 3, 4 | MN1 to MN4 in halves of 30/135 um, a p+ tie strip under and over each row | row 3: d N1 N2 N3 N4 d, row 4: d N4 N3 N2 N1 d |
| 5, 6 | the 40 mirror units and a unit dummy at each row end; beside row 6 the other hv NMOS: cascodes MKL, MKH, the switches, enables, ME1/ME2 and the logic's NMOS | below |
| 7 | Mc, in its own NWell on bn1; at its right end Md (lv NMOS, gate on bn2) with a VSS substrate tap at each side | |

d: a dummy as tall as the row's parts and 4 um long (DUMMY_L; the unit dummies of the mirror
array are whole units), gate, source and drain on the body net (VSS, VDD, ta), so LVS drops it.
Each matched device's centroid is its group's centre: the PMOS mirror and the pair in one
row read the same from both ends, the NMOS mirror is point-symmetric over its two rows.

Chold: ten cap_cmim in a 5 by 2 grid over rows 1 to 4 and the foot of row 5 (x 20 to 376 um,
y 1 to 143.4 um). Bottom plates (Metal5) abut into one plate on bn2; top plates (TopMetal1) are
joined by 8 um bridges across their 1.9 um gaps and taken through a 4 by 4 TopVia1 array to a
Metal5 island on VSS at the left. Under the plate, and 3 um beyond it, a Metal4 comb on VSS
shields bn2 from the rows' wires: strips up to 28 um wide (Slt.c) joined by a bar on the right,
with their 1 um gaps inside device bands, where no Metal2 track runs, and an opening for bn2's
strap. No spine of another net passes over a device whose gate is bn2 (M1H, MP1, Mc, Md); bn1's
spine runs past the right end of Mc's row.

Every PMOS band has an n+ well tie along its bottom (LU.a), which is why a PMOS part is at most
18 um wide; substrate and well tap columns stand at the ends of each group and between parts.
The NMOS mirror's parts are 30 um wide with 135 um channels, so the columns at their ends alone
would leave the middle of each channel about 69 um from a tie, against LU.b's 20 um from each
part of N+ Activ on the substrate. Each of its two rows therefore has a p+ tie strip (pSD) along
the bottom of its band and a second one 0.4 um above its gate contacts, with the gate tracks
moved up 1 um to make room and the thick-oxide layer drawn over the upper strip; each strip
reaches half the band, so every part of the mirror's N+ Activ is within 16 um of a tie. The
generator sets these strips for a long NMOS row whose half band, (L + 0.68)/2 um plus the 1 um
gap to a tie, is beyond 18 um. The kit deck's LU.b as signoff runs it (feol/7_2_latchup.drc)
passes an N+ Activ polygon when any part of it is within reach, so it would pass the mirror
without the strips; the 16 um figure is from a KLayout script outside the repository (N+ Activ
on the substrate less the ties grown by 16 and by 20 um), run on this layout.

## Common centroid of the mirror

Two rows of 20 units, point-symmetric about the array's centre (unit (r, c) belongs to the same
device as (1-r, 19-c)), so each device's centroid is the array's in x and in y. A = M0, L = M1L,
H = M1H, d = dummy (gate, source and drain on VSS):

    row 6:  d A L H A A L H A A L H A A L H A A L H A d
    row 5:  d A H L A A H L A A H L A A H L A A H L A d

Each row holds 10 M0, 5 M1L and 5 M1H units. The series stacks run as a snake: M1L_0..4 (and
M1H_0..4) left to right in row 5, M1L_5..9 right to left in row 6, so each inner node is a short
Metal2 track and the turn (l5, h5) one Metal3 jump. M1L and M1H stand side by side everywhere,
so the live and the held copy see the same gradient.

## Results

All from `signoff run signoff/hold_core.toml` on the layout that the generator draws from the
netlist above (verdict SIGNOFF PASS), extracted layout unless a row says schematic. The size,
LVS, wiring and ratio rows are from the run on the layout with the NMOS mirror's tie strips; the
extracted capacitances of nets below are from the run before Md was added (79 devices) and were
not re-read, except xamp/x1 and xamp/gn2, which come to 1929 and 1773 fF on this layout.

| figure | value |
|---|---|
| size, area | 577.1 x 214.4 um, 123,709 um2 (CELL.area_um2) |
| DRC | 0 violations in the kit's KLayout deck, main and extra rules, one thread; density and antenna rules not run (signoff's notes) |
| LVS | match: 80 devices and 9 ports (Magic and netgen, parallel parts merged, dummies dropped) |
| wiring capacitance | 11,295 fF in all (CELL.wiring_fF), no resistors (parasitics "c") |
| held mirror ratio Iref / I(iheld), extracted | 196.95 tt, 197.38 slow_cold, 196.48 fast_hot (row 195 to 205) |
| the same, schematic | 196.97 tt, 197.39 slow_cold, 196.50 fast_hot; ratio_live 196.94, 197.35, 196.48 (`python3 scripts/block.py hold_mirror.sp --corner tt\|slow_cold\|fast_hot`) |
| planted fault hold_cap_top_via | caught by LVS: port VSS lacks the cap_cmim top plate, which floats on its own net |

The row (benches/blocks/hold_mirror.sp) drives 29.4 nA into bn, presets bn2 to bn, and loads
ilive and iheld with the ramp's 32/4 um reference diode; extraction moves the ratio by less than
0.02%. Its 0.5% spread over the corners is the circuit's, on the schematic too.

Extracted capacitance of some nets (fF, each net's couplings to all others summed; from
build/signoff/hold_core/netlists/hold_core.spice of that run) against the schematic's
estimates. Magic's IHP deck counts about 0.0955 fF per um2 of gate area as poly-to-body
capacitance (measured earlier on a single 15/135 um device extracted alone: 193 fF gate to
substrate), which the PSP model already holds; the column "gate area" is that rate times the
net's gate area, an estimate of that share, not an extracted split.

| net | extracted | of it gate area (estimate) | estimate (XCW_) |
|---|---|---|---|
| bn | 1031 (870 to VSS) | 619 | 30 |
| bn2 | 4184 (3862 to VSS, 201 to xamp/ta, 65 to bn1) | 378 | 20 |
| bn1 | 118 | 0 | 15 |
| xamp/ta | 559 (201 the pair's MP1 gates over its well) | 14 (the pair's dummies) | 5 |
| xamp/x1 | 1937 | 1547 | 5 |
| xamp/gn2 | 1781 | 1547 | 3 |
| xamp/q1 | 828 | 477 | 3 |
| g2 | 257 | 165 | 2 |
| xamp/x2, xmir/dl, xmir/dh | 137, 57, 54 | 0 | 5, 2, 2 |
| xamp/eq, xamp/p1b, xamp/sq2 | 105, 121, 119 | 0 | 2, 3, 1 |
| xamp/sn3, xamp/sn4, xamp/me, xamp/nx | 62, 108, 2.4, 1.3 | 0 | 1, 1, 1, 0.5 |
| ilive, iheld | 103, 106 | 0 | none |

Couplings into bn2 from the switched nets (same netlist): guard 0.38 fF, sn3 0.34 fF, p1 0.29 fF,
sn4 0.24 fF, p1b 0.24 fF, eq 0.23 fF, sq2 0.16 fF; g2, the pair's other input, 3.7 fF. Of the
others: bn1 65 fF, most likely in Mc's row, where Mc's 500 um gate lies over its own well and bn2's gate
track runs beside bn1's tie strip and track (7 fF of it the gate-area share; the rest not split
up further); it adds to the step that Mc's capacitance puts on bn2 when bn1 moves. bn 7.5 fF.
The shield and the M1H gates put 3862 fF from bn2 on VSS: less the M1H gates' share (206 fF by
the estimate above), about 3.66 pF is the bottom plate over the shield, about 5% of Chold
(ten plates of 4900 um2 at the kit's nominal 1.5 fF/um2).

Magic gives Mc a source area of 11.8 um2 and a perimeter of 142 um (0.1005 um2 and 1.34 um at
its drain) and Md none at its source (read from build/signoff/hold_core/netlists/hold_core.spice
of `signoff run signoff/hold_core.toml` on this layout): the diffusion on bn1 is Mc's tie strip
and taps and Md's own source and drain, and Magic lumps it on one device of the net. Mc's source
and bulk are both bn1, so that junction carries no current in the extracted benches.

## Open

- bn1 is Mc's well: about 1,740 um2 of NWell on bn1 (506 x 3.4 um, with its tie strip) has a junction to the
  substrate that no netlist holds (Magic extracts no well diode). Its leakage into bn1 at
  fast_hot should be checked against the 1 pA budget. Md's source and drain junctions on bn1 are in
  the netlist (as, ad): 5.6 fA into bn1 at ff 70 C and 0.22 V (tables/tunnel_down.csv).
- The signoff configuration reads build/layout/hold_core.gds and hold_core_lvs.spice: run
  `make build/layout/hold_core.gds` first. Once cells/hold_core.spice drops its XCW_ lines,
  LVS can read it directly.
- The extracted netlist is flat: it holds hold_core alone, not hold_mirror, hold_node or
  hold_amp, whose inner nets come out as xmir_l1, xamp_ta (top-level bn2, bn1, g2 keep their
  names). Benches that instantiate those three subcircuits (stab_prog.sp, stab_guard.sp) can
  only run them from the schematic.
- No LEF is written (signoff's lef check is N/A); the ports are labels on the Metal3 spines at
  the cell's left edge, bottom.
