#!/usr/bin/env python3
"""Layout of the hold core (cells/hold_core.spice, subckt hold_core), drawn from the netlist.

    python3 scripts/layout/hold_core.py [--netlist FILE ...] [--out build/layout]

Reads the devices and their sizes from the netlist at run time and places them by role, so a
resized device moves its row and its neighbours but keeps its place in the plan. The netlist is
hierarchical (hold_core holds xmir: hold_mirror, xnode: hold_node, xamp: hold_amp); it is
flattened while read, a device in xamp named xamp/XMP1 and an inner net xamp/ta, as Magic and
netgen name them; nets on a subcircuit's ports take the instance's nets (bn2, bn1, g2). Roles
go by the device's own name. Rows, bottom to top:

    role        devices (by name)          placement
    pmirror     XMQ1, XMQ2                 equal parallel parts, point-symmetric (one row:
                                           Q1 Q2 Q1 Q2 Q2 Q1 Q2 Q1), a dummy at each end, then
                                           the other hv PMOS of their well (XMT, XMTB, XMQ2E,
                                           the local logic) in parts no taller than the mirror's
    pair        XMP1, XMP2                 quarters in one row, A B A B B A B A, dummies at the
                                           ends
    nmirror     XMN1..XMN4                 halves in two rows, 1 2 3 4 over 4 3 2 1 (common
                                           centroid), dummies at the ends
    mirror      XM0_*, XM1L_*, XM1H_*      one array of equal units in two rows, point-symmetric
                                           (common centroid in x and y), a dummy at each row
                                           end; the series stacks follow a snake, so each inner
                                           node is a short jump; beside it the other hv NMOS
                                           (cascodes, switches, enables, XME1/XME2, logic)
    tunnel      XMC, XMD                   one row: Mc in a well of its body net, then the down
                                           element Md (lv NMOS) on the substrate with VSS taps;
                                           at 500 um Mc sets the cell's width, which the matched
                                           rows fill
    hold_cap    XCH*                       cap_cmim in a grid over the rows (Metal5 bottom plate
                                           on bn2, TopMetal1 top plate on VSS), a Metal4 comb on
                                           VSS under it as a shield
    XCW_*       cparasitic estimates       not drawn (the layout has its own wires)

A PMOS part is at most 2 * TAP_REACH wide, so that the well tie strip under its row reaches its
far edge (LU.a). MOS devices and cap_cmim come from the kit's PCells (KLayout, library SG13_dev,
through scripts/layout/pcells.py); taps, gate contacts and all wiring are drawn here with gdstk.
Wiring: Metal1 stubs from each terminal into a channel beside its row (sources and drains
below, gates above), Metal2 tracks along the channel, Metal3 spines between channels (ports,
VSS and bn2 in a corridor on the left, with the port labels; other nets among their own pins),
Metal4 straps to the hold capacitor.
Writes OUT/hold_core.gds (top cell hold_core), OUT/hold_core_lvs.spice (the netlist without its
XCW_ estimates: the schematic that LVS compares with) and OUT/hold_core.json (the plan).
Output is deterministic.
"""
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys

import gdstk

GRID = 0.005  # um, the kit's manufacturing grid

# GDS layers (layer, datatype) of IHP SG13G2
LAY = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
    "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0), "MIM": (36, 0),
}
M3_PIN = (30, 2)
M3_TEXT = (30, 25)

# Design rules used (um); the kit's DRC deck is the judge
CONT = 0.16          # Cnt.a
CONT_SP = 0.18       # Cnt.b
CONT_ENC = 0.07      # Cnt.c, Cnt.d: Activ and GatPoly enclosure of Cont
CONT_POLY_ACT = 0.30  # gate contact to Activ (Cnt.e 0.14, with margin)
VIA = 0.19           # V1.a, Vn.a
VIA_ENC = 0.055      # V1.c1, Vn.c1 0.05 on every side
TRACK_W = 0.30       # Metal2 track, Metal3 spine width
TRACK_PITCH = 0.60   # Metal2 tracks (Mn.b 0.21)
SPINE_PITCH = 0.70   # Metal3 spines
STUB_W = 0.16        # Metal1 stub (M1.a)
GAP_MOS = 1.0        # Activ to Activ between devices of a row
GAP_TAP = 1.0        # device Activ to tap Activ
GAP_SEG = 4.0        # between well segments (NW.b1 1.8 with 1.0 of well beyond Activ)
WELL_M = 1.0         # NWell beyond Activ (NW.c1, NW.e1 0.62 for hv)
TGO_M = 0.8          # ThickGateOx beyond Activ and gate contacts
TAP_W = 0.44         # tap Activ width
TAP_REACH = 18.0     # um from any source or drain to a tap (LU.a, LU.b: 20 um)
ROW_GAP = 1.5        # between the extents of neighbouring rows
CH_MARGIN = 0.6      # band edge to the first track centre minus half a track
STRIP_TOP = 0.9      # well tie strip under a PMOS band: its top below the band (pSD 0.4 beyond)
STRIP_H = 0.44       # its Activ height
STRIP_PITCH = 9.0    # contacts along it (LU.d: 6 um at most from Activ to a Cont)
WELL_BOTTOM = STRIP_TOP + STRIP_H + 0.66   # NWell below the band where a strip runs
CH_MARGIN_WELL = WELL_BOTTOM - 0.5        # first track of a well row: below the strip's Metal1
TOP_STRIP_GAP = 0.4  # substrate tie strip above a band: its bottom above the gate contacts' poly
TOP_SHIFT = 1.0      # the gate channel's first track moves up by this over such a strip
DUMMY_L = 4.0        # um: the dummies at the ends of the matched rows (pair, mirrors)
TM1_SPACE = 1.64     # TM1.b: TopMetal1 space or notch
SHIELD_STRIP = 28.0  # Metal4 shield under the hold capacitor: strips (Slt.c: 30 um without slits)
SHIELD_GAP = 1.0     # between strips (Mn.f: 0.6 um beside wide metal)
SHIELD_SPINE = 4.0   # the bar that joins them
SHIELD_MARGIN = 3.0  # beyond the bottom plate
ROW_BUDGET = 560.0   # um: matched groups take as many rows as keep them about this wide (Mc alone is 504)

MOS_PCELL = {"sg13_hv_nmos": ("nmosHV", "n", True), "sg13_hv_pmos": ("pmosHV", "p", True),
             "sg13_lv_nmos": ("nmos", "n", False), "sg13_lv_pmos": ("pmos", "p", False)}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def spice_value(text):
    """'18u' -> 1.8e-05; plain numbers and the usual SPICE suffixes."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)[a-z]*", text.lower())
    if not m:
        raise ValueError("not a SPICE value: %r" % text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def um(value_m):
    """metres to um, on a 5 nm grid, as text for a PCell ('18u')."""
    return "%gu" % snap(value_m * 1e6)


# ---------------------------------------------------------------------------------------------
# NETLIST

# the hold core and the three cells that it instantiates, one block a file
HOLD_FILES = ["cells/hold_core.spice", "cells/hold_mirror.spice", "cells/hold_node.spice",
              "cells/hold_amp.spice"]


def read_subckts(paths):
    """{name: (ports, [token lists])} of every subcircuit in the files, continuations joined."""
    lines = []
    for path in paths:
        for raw in open(path):
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
    subckts, name = {}, None
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            name = tok[1]
            subckts[name] = (tok[2:], [])
            continue
        if tok[0].lower() == ".ends":
            name = None
            continue
        if name is not None:
            subckts[name][1].append(tok)
    return subckts


def read_netlist(paths, cell="hold_core"):
    """Ports and devices of one subcircuit, flattened: [{name, model, nets, params}] in file
    order. A device inside instance xmir is named xmir/XM0_0 and an inner net xmir/l1, as
    Magic and netgen name them when they flatten; nets on a subcircuit's ports take the
    instance's nets, so bn2 stays bn2 in every cell that it reaches."""
    subckts = read_subckts(paths)
    if cell not in subckts:
        raise SystemExit("hold_core.py: no subckt %s in %s" % (cell, " ".join(paths)))
    devices = []

    def expand(name, netmap, prefix, depth):
        ports, body = subckts[name]
        for tok in body:
            if not tok[0].upper().startswith("X"):
                raise SystemExit("hold_core.py: only subcircuit instances are drawn: %s"
                                 % " ".join(tok))
            pos = [t for t in tok[1:] if "=" not in t]
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            if params.get("m", "1") != "1":
                raise SystemExit("hold_core.py: m= is not drawn; repeat the instance: %s" % tok[0])
            nets = [netmap.get(n, prefix + n) for n in pos[:-1]]
            model = pos[-1]
            if model in subckts:
                sub_ports = subckts[model][0]
                if len(sub_ports) != len(nets) or depth > 8:
                    raise SystemExit("hold_core.py: %s%s does not fit subckt %s"
                                     % (prefix, tok[0], model))
                expand(model, dict(zip(sub_ports, nets)), prefix + tok[0] + "/", depth + 1)
                continue
            devices.append({"name": prefix + tok[0], "model": model, "nets": nets,
                            "params": params})

    ports = subckts[cell][0]
    expand(cell, {n: n for n in ports}, "", 0)
    return ports, devices


def leaf(name):
    """XM0_0 of xmir/XM0_0."""
    return name.rsplit("/", 1)[-1]


def lvs_netlist(paths, out):
    """The schematic, every file of it in one, without its estimated wire capacitances (XCW_
    cparasitic lines)."""
    with open(out, "w") as f:
        for path in paths:
            for line in open(path):
                if re.match(r"\s*XCW_", line, re.I):
                    continue
                f.write(line)


# ---------------------------------------------------------------------------------------------
# PCELLS

def make_pcells(specs, outdir):
    """Draws each distinct PCell once, in one KLayout run; returns {cell name: gdstk.Cell}."""
    spec_path = os.path.join(outdir, "pcells.json")
    gds_path = os.path.join(outdir, "pcells.gds")
    with open(spec_path, "w") as f:
        json.dump(specs, f, indent=1, sort_keys=True)
    env = dict(os.environ)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
    run = subprocess.run(["klayout", "-zz", "-rd", "spec=" + spec_path, "-rd", "out=" + gds_path,
                          "-r", script], env=env, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(gds_path):
        sys.stderr.write(run.stdout + run.stderr)
        raise SystemExit("hold_core.py: KLayout could not draw the PCells")
    lib = gdstk.read_gds(gds_path)
    return {c.name: c for c in lib.cells}


def layer_boxes(cell, name):
    layer, dtype = LAY[name]
    out = []
    for p in cell.get_polygons(layer=layer, datatype=dtype):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(set(out))


class MosCell:
    """Geometry of one MOS PCell: Activ box, source/drain Metal1 strips, gate fingers."""

    def __init__(self, cell, ng):
        self.cell = cell
        act = layer_boxes(cell, "Activ")
        self.act = (min(b[0] for b in act), min(b[1] for b in act),
                    max(b[2] for b in act), max(b[3] for b in act))
        m1 = layer_boxes(cell, "M1")
        xs = sorted({(b[0], b[2]) for b in m1})
        self.strips = []            # (xc, ybot, ytop), left to right: S, D, S, ...
        for x0, x1 in xs:
            ys = [b for b in m1 if (b[0], b[2]) == (x0, x1)]
            self.strips.append((snap((x0 + x1) / 2), min(b[1] for b in ys), max(b[3] for b in ys)))
        self.gates = layer_boxes(cell, "GatPoly")
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise SystemExit("hold_core.py: unexpected PCell %s (%d strips, %d gates)"
                             % (cell.name, len(self.strips), len(self.gates)))


# ---------------------------------------------------------------------------------------------
# DRAWING PRIMITIVES

class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        if isinstance(layer, str):
            layer = LAY[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            return
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, x, y, lower, cut, upper, nx=1, ny=1, size=VIA, space=None, enc=VIA_ENC):
        """An nx by ny array of cuts centred on (x, y), with landing pads on both metals."""
        if space is None:   # Vn.b, and Vn.b1 in arrays of more than 3 by 3
            space = 0.29 if nx > 3 and ny > 3 else 0.22
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        x0, y0 = snap(x - wx / 2), snap(y - wy / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = x0 + i * (size + space), y0 + j * (size + space)
                self.rect(cut, cx, cy, cx + size, cy + size)
        for m in (lower, upper):
            self.rect(m, x0 - enc, y0 - enc, x0 + wx + enc, y0 + wy + enc)


# ---------------------------------------------------------------------------------------------
# ROWS: items placed left to right, wells and thick oxide per segment, pins for the channels

class Item:
    """A device part, a dummy or a tap in a row."""

    def __init__(self, kind, name, nets=None, mos=None, tap=None, width=0.0):
        self.kind, self.name, self.nets, self.mos, self.tap = kind, name, nets, mos, tap
        self.width = width
        self.x = 0.0


def mos_item(name, mos, d, g, s):
    return Item("mos", name, {"d": d, "g": g, "s": s}, mos=mos,
                width=mos.act[2] - mos.act[0])


def tap_item(kind, net):
    return Item("tap", "tap", {"t": net}, tap=kind, width=TAP_W)


class Segment:
    def __init__(self, items, well=None, hv=True, taps=True, tap_net="VSS", tap_groups=None,
                 strip=False):
        """well: the NWell's net for PMOS, None on the substrate. tap_groups: item counts
        between inner taps; by default every source and drain within TAP_REACH of a tap.
        strip: substrate tie strips under and over the band of an NMOS segment, for parts
        whose channel is too long for the tap columns beside them to reach its middle (LU.b)."""
        self.items, self.well, self.hv = items, well, hv
        self.taps, self.tap_net, self.tap_groups = taps, tap_net, tap_groups
        self.strip = bool(strip) and not well


class Row:
    def __init__(self, name, segments):
        self.name = name
        self.segments = segments
        self.items = []
        self.pins = {"sd": [], "g": []}    # (net, x, y_edge): stubs go down (sd) or up (g)
        self.place()

    def place(self):
        x = 0.0
        band = 0.0
        for si, seg in enumerate(self.segments):
            if si:
                x += GAP_SEG
            items = list(seg.items)
            tk = "n" if seg.well else "p"
            tnet = seg.well if seg.well else seg.tap_net
            if seg.taps:
                groups = seg.tap_groups or self.tap_plan(items)
                placed, k = [tap_item(tk, tnet)], 0
                for g in groups:
                    placed += items[k:k + g] + [tap_item(tk, tnet)]
                    k += g
                placed += items[k:] + [tap_item(tk, tnet)]
                items = placed
            seg.x0 = x
            prev = None
            for it in items:
                if prev is not None:
                    x += GAP_TAP if "tap" in (prev.kind, it.kind) else GAP_MOS
                it.x = x
                x += it.width
                prev = it
                if it.kind == "mos":
                    band = max(band, it.mos.act[3] - it.mos.act[1])
            seg.x1 = x
            seg.placed = items
            self.items += items
        self.width = x
        self.band = max(band, TAP_W)
        # a tie strip under the band (the well tie of a PMOS segment, the substrate tie of an
        # NMOS one with long parts) moves the first source-drain track down below it; a
        # substrate tie strip over the band moves the first gate track up
        self.has_strip = any(seg.well or seg.strip for seg in self.segments)
        self.sd_margin = CH_MARGIN_WELL if self.has_strip else CH_MARGIN
        self.top_strip = any(seg.strip for seg in self.segments)
        self.g_shift = TOP_SHIFT if self.top_strip else 0.0

    @staticmethod
    def tap_plan(items):
        """Counts of devices between inner taps, so that every source and drain lies within
        TAP_REACH of a tap, symmetric about the row's middle."""
        if not items:
            return []
        per = max(1, int((TAP_REACH * 2) // (max(it.width for it in items) + GAP_MOS)))
        k = int(math.ceil(len(items) / per))
        return sym_sizes(len(items), k)[:-1]

    def draw(self, dw, ox, oy):
        """Devices, taps, gate contacts, wells, implants; records the pins in cell coordinates."""
        top_gate = 0.0
        for seg in self.segments:
            for it in seg.placed:
                if it.kind == "mos":
                    top_gate = max(top_gate, self.draw_mos(dw, it, ox, oy))
                else:
                    self.draw_tap(dw, it, ox, oy)
        self.gate_top = top_gate
        for seg in self.segments:
            xa, xb = ox + seg.x0, ox + seg.x1
            low = oy - (WELL_BOTTOM if self.has_strip else 0.0)
            high = oy + top_gate + TGO_M
            sd_x = [ox + it.x - it.mos.act[0] + xc for it in seg.placed if it.kind == "mos"
                    for xc, _, _ in it.mos.strips]
            if seg.well:
                dw.rect("NWell", xa - WELL_M, low, xb + WELL_M, oy + self.band + WELL_M)
                self.draw_strip(dw, seg, ox, oy, oy - STRIP_TOP, oy, sd_x)
            elif seg.strip:
                # under the band, between it and the source-drain channel, and over the gate
                # contacts, below the gate channel: each reaches half the band
                self.draw_strip(dw, seg, ox, oy, oy - STRIP_TOP, oy, sd_x)
                g_x = [x for _, x, _ in self.pins["g"] if xa <= x <= xb]
                y1 = oy + top_gate + TOP_STRIP_GAP + STRIP_H
                self.draw_strip(dw, seg, ox, oy, y1, oy + self.band, g_x)
                high = max(high, y1 + WELL_BOTTOM - STRIP_TOP - STRIP_H)
            if seg.hv:
                dw.rect("TGO", xa - TGO_M, min(low, oy - TGO_M), xb + TGO_M, high)

    def draw_strip(self, dw, seg, ox, oy, y1, y_tap, stubs):
        """A tie strip with its top at y1, joined in Activ to the tap columns (at y_tap, the
        band's bottom or top), with contacts between the Metal1 stubs that cross it (at x in
        stubs, and the tap columns): in a PMOS segment an n+ well tie (LU.a: 20 um from any P+
        Activ in the well to a well tie), in an NMOS segment a p+ substrate tie in pSD (LU.b:
        20 um from any N+ Activ on the substrate to a substrate tie)."""
        y0 = y1 - STRIP_H
        xa, xb = ox + seg.x0, ox + seg.x1
        dw.rect("Activ", xa, y0, xb, y1)
        if not seg.well:
            dw.rect("pSD", xa - 0.1, y0 - 0.1, xb + 0.1, y1 + 0.1)
        stubs = list(stubs)
        for it in seg.placed:
            if it.kind == "tap":
                # from the strip's far edge into the tap column by 10 nm
                ja, jb = (y0, y_tap + 0.01) if y_tap >= y1 else (y_tap - 0.01, y1)
                dw.rect("Activ", ox + it.x, ja, ox + it.x + TAP_W, jb)
                if not seg.well:
                    dw.rect("pSD", ox + it.x - 0.1, ja - 0.1, ox + it.x + TAP_W + 0.1, jb + 0.1)
                stubs.append(ox + it.x + TAP_W / 2)
        cy = snap((y0 + y1) / 2)
        n = max(1, int(math.ceil((xb - xa) / STRIP_PITCH)))
        step = (xb - xa) / n
        done = []
        for i in range(n):
            x = xa + (i + 0.5) * step
            for shift in [0.0] + [d * k for k in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0) for d in (1, -1)]:
                if xa + 0.3 <= x + shift <= xb - 0.3 and \
                        all(abs(x + shift - sx) >= 0.7 for sx in stubs) and \
                        all(abs(x + shift - dx) >= 1.0 for dx in done):
                    x += shift
                    break
            else:
                continue
            x = snap(x)
            done.append(x)
            dw.rect("Cont", x - CONT / 2, cy - CONT / 2, x + CONT / 2, cy + CONT / 2)
            dw.rect("M1", x - 0.2, cy - 0.15, x + 0.2, cy + 0.15)

    def draw_mos(self, dw, it, ox, oy):
        m = it.mos
        dx, dy = ox + it.x - m.act[0], oy - m.act[1]
        dw.top.add(gdstk.Reference(m.cell, (snap(dx), snap(dy))))
        for i, (xc, yb, yt) in enumerate(m.strips):
            net = it.nets["s"] if i % 2 == 0 else it.nets["d"]
            self.pins["sd"].append((net, snap(dx + xc), snap(dy + yb)))
        act_top = m.act[3] - m.act[1]
        cy0 = oy + act_top + CONT_POLY_ACT
        for (gx0, _, gx1, gy1) in m.gates:
            cx = snap(dx + (gx0 + gx1) / 2)
            tw = max(0.30, min(gx1 - gx0, 0.5))
            dw.rect("GatPoly", cx - tw / 2, dy + gy1 - 0.01, cx + tw / 2, cy0 + CONT + CONT_ENC)
            dw.rect("Cont", cx - CONT / 2, cy0, cx + CONT / 2, cy0 + CONT)
            dw.rect("M1", cx - 0.13, cy0 - 0.05, cx + 0.13, cy0 + CONT + 0.05)
            self.pins["g"].append((it.nets["g"], cx, snap(cy0 + CONT + 0.05)))
        return act_top + CONT_POLY_ACT + CONT + CONT_ENC

    def draw_tap(self, dw, it, ox, oy):
        x0, y0 = ox + it.x, oy
        h = self.band
        dw.rect("Activ", x0, y0, x0 + TAP_W, y0 + h)
        if it.tap == "p":
            dw.rect("pSD", x0 - 0.1, y0 - 0.1, x0 + TAP_W + 0.1, y0 + h + 0.1)
        n = max(1, int((h - 2 * CONT_ENC + CONT_SP) // (CONT + CONT_SP)))
        span = n * CONT + (n - 1) * CONT_SP
        cy = snap(y0 + (h - span) / 2)
        cx = snap(x0 + TAP_W / 2)
        for i in range(n):
            yy = cy + i * (CONT + CONT_SP)
            dw.rect("Cont", cx - CONT / 2, yy, cx + CONT / 2, yy + CONT)
        dw.rect("M1", cx - 0.13, min(cy - 0.05, y0), cx + 0.13, max(cy + span + 0.05, y0 + h))
        self.pins["sd"].append((it.nets["t"], snap(cx), snap(min(cy - 0.05, y0))))


# ---------------------------------------------------------------------------------------------
# PLAN: rows from the netlist, by role

def kind_of(dev):
    if dev["model"] in MOS_PCELL:
        return "mos"
    if dev["model"] == "cap_cmim":
        return "cap"
    if dev["model"] == "cparasitic":
        return "estimate"
    raise SystemExit("hold_core.py: no layout for model %s (%s)" % (dev["model"], dev["name"]))


def role_of(name):
    for pat, role in ((r"XM0_\d+", "mirror"), (r"XM1L_\d+", "mirror"), (r"XM1H_\d+", "mirror"),
                      (r"XMP[12]", "pair"), (r"XMQ[12]", "pmirror"), (r"XMN[1-4]", "nmirror"),
                      (r"XM[CD]", "tunnel"), (r"XCH\d+", "hold_cap"), (r"XCW_.*", "estimate")):
        if re.fullmatch(pat, leaf(name), re.I):
            return role
    return None


def mos_key(dev, w=None, l=None):
    pcell, _, _ = MOS_PCELL[dev["model"]]
    w = spice_value(dev["params"]["w"]) if w is None else w
    l = spice_value(dev["params"]["l"]) if l is None else l
    ng = int(dev["params"].get("ng", "1"))
    name = "%s_w%s_l%s_ng%d" % (pcell, ("%g" % (w * 1e6)).replace(".", "p"),
                                ("%g" % (l * 1e6)).replace(".", "p"), ng)
    return name, {"cell": name, "pcell": pcell,
                  "params": {"w": um(w), "l": um(l), "ng": str(ng)}}


def parts_within(w, hmax):
    """Fewest equal parallel parts of width w (m), each at most hmax, each on a 10 nm grid."""
    if hmax <= 0 or w <= hmax:
        return 1
    k = int(math.ceil(w / hmax - 1e-9))
    for kk in range(k, 2 * k + 1):
        if abs(round(w * 1e8 / kk) - w * 1e8 / kk) < 1e-6:
            return kk
    return 1


def chain_order(devs, ground):
    """Series stack: from the device whose source is `ground`, source to drain.
    Parallel devices: by name."""
    by_src = {d["nets"][2]: d for d in devs}
    if len(by_src) == len(devs) and ground in by_src:
        out, node = [], ground
        while node in by_src and len(out) < len(devs):
            out.append(by_src[node])
            node = by_src[node]["nets"][0]
        if len(out) == len(devs):
            return out
    return sorted(devs, key=lambda d: [int(t) if t.isdigit() else t
                                       for t in re.split(r"(\d+)", d["name"])])


def spread(counts, n):
    """A sequence of n group indices in which each group's share is spread evenly."""
    total = sum(counts)
    done = [0] * len(counts)
    seq = []
    for i in range(n):
        want = [counts[g] * (i + 1) / total - done[g] for g in range(len(counts))]
        g = max(range(len(counts)), key=lambda k: (want[k], -k))
        done[g] += 1
        seq.append(g)
    return seq


def centroid_grid(groups, rows, cols):
    """Point-symmetric grid: cell (r, c) holds the same group as (rows-1-r, cols-1-c).
    groups: [(label, count)]; returns grid[r][c] = label or None (dummy)."""
    n_pos = rows * cols
    pairs = []
    for r in range(rows):
        for c in range(cols):
            p, q = (r, c), (rows - 1 - r, cols - 1 - c)
            if p < q:
                pairs.append((p, q))
    centre = [(r, c) for r in range(rows) for c in range(cols)
              if (r, c) == (rows - 1 - r, cols - 1 - c)]
    if rows == 2:   # row 0 walks the columns; its partners fill row 1 backwards
        pairs.sort(key=lambda pq: pq[0][1])
    grid = [[None] * cols for _ in range(rows)]
    halves = [cnt // 2 for _, cnt in groups]
    seq = spread(halves, min(sum(halves), len(pairs))) if sum(halves) else []
    for (p, q), g in zip(pairs, seq):
        grid[p[0]][p[1]] = grid[q[0]][q[1]] = groups[g][0]
    singles = [lab for lab, cnt in groups if cnt % 2]
    free = centre + [pos for pq in pairs[len(seq):] for pos in pq]
    for lab, pos in zip(singles, free):
        grid[pos[0]][pos[1]] = lab
    assert sum(cnt for _, cnt in groups) <= n_pos
    return grid


class Plan:
    def __init__(self, ports, devices):
        self.ports = ports
        self.devices = [d for d in devices if kind_of(d) != "estimate"]
        self.specs = {}
        self.parts = []            # (item name, device name, pcell name)

    def key(self, dev, w=None, l=None):
        name, spec = mos_key(dev, w, l)
        self.specs[name] = spec
        return name

    def build(self):
        """Rows bottom to top, as lists of segments of (pcell key, nets) items, before PCells."""
        devs = self.devices
        mos = [d for d in devs if kind_of(d) == "mos"]
        by_role = {}
        for d in mos:
            by_role.setdefault(role_of(d["name"]), []).append(d)
        self.caps = [d for d in devs if kind_of(d) == "cap"]
        for c in self.caps:
            self.specs["cmim_" + c["params"]["w"] + "_" + c["params"]["l"]] = {
                "cell": ("cmim_w%s_l%s" % (c["params"]["w"], c["params"]["l"])).replace(".", "p"),
                "pcell": "cmim", "params": {"w": um(spice_value(c["params"]["w"])),
                                            "l": um(spice_value(c["params"]["l"]))}}
        rows = []
        # 1. the VDD-well PMOS: the pull-up mirror in common centroid, then the rest
        pm = by_role.pop("pmirror", [])
        hvp = [d for d in by_role.get(None, []) if MOS_PCELL[d["model"]][1:] == ("p", True)]
        pm_well = pm[0]["nets"][3] if pm else "VDD"
        rows += self.cc_rows("pmirror", pm, 1, extra=[d for d in hvp if d["nets"][3] == pm_well])
        for well in sorted({d["nets"][3] for d in hvp} - {pm_well}):
            rows.append(("hvp_" + well, [self.segment([d for d in hvp if d["nets"][3] == well])]))
        # 2. the input pair (its well on the tail node), A B B A
        rows += self.cc_rows("pair", by_role.pop("pair", []), 1)
        # 3. the NMOS mirrors of the amplifier, point-symmetric rows of two
        rows += self.cc_rows("nmirror", by_role.pop("nmirror", []), 1)
        # 4. the 200:1 mirror array
        rows += self.mirror_rows(by_role.pop("mirror", []))
        # 5. the other hv NMOS (cascodes, switches, enables)
        hvn = [d for d in by_role.get(None, []) if MOS_PCELL[d["model"]][1:] == ("n", True)]
        if hvn:
            rows.append(("hvn", [self.segment(hvn)]))
        # 6. the lv logic: NMOS on the substrate, PMOS in a well of their body net
        lv = [d for d in by_role.get(None, []) if not MOS_PCELL[d["model"]][2]]
        segs = []
        ln = [d for d in lv if MOS_PCELL[d["model"]][1] == "n"]
        if ln:
            segs.append(self.segment(ln, hv=False))
        for well in sorted({d["nets"][3] for d in lv if MOS_PCELL[d["model"]][1] == "p"}):
            segs.append(self.segment([d for d in lv if MOS_PCELL[d["model"]][1] == "p"
                                      and d["nets"][3] == well], hv=False, well=well))
        if segs:
            rows.append(("logic", segs))
        # 7. the tunnelling devices in one row, each a segment of its own: a PMOS in a well of its
        # body net, an NMOS on the substrate with VSS taps (Mc, then the down element Md beside it)
        segs = []
        for d in sorted(by_role.pop("tunnel", []), key=lambda d: d["name"]):
            hv = MOS_PCELL[d["model"]][2]
            p = MOS_PCELL[d["model"]][1] == "p"
            segs.append(self.segment([d], hv=hv, well=d["nets"][3] if p else None))
        if segs:
            rows.append(("tunnel", segs))
        self.rows = rows
        drawn = {p[1] for r in rows for s in r[1] for p in s["items"] if p[1]}
        missing = [d["name"] for d in mos if d["name"] not in drawn]
        if missing:
            raise SystemExit("hold_core.py: no place for %s" % " ".join(missing))
        return rows

    def segment(self, devs, hv=None, well=None, tap_groups=None):
        items = []
        for d in devs:
            p = MOS_PCELL[d["model"]]
            if hv is None:
                hv = p[2]
            if p[1] == "p" and well is None:
                well = d["nets"][3]
            items.append((self.key(d), d["name"], d["nets"][:3]))
        return {"items": items, "well": well, "hv": hv, "tap_groups": tap_groups}

    def cc_rows(self, role, devs, max_rows, extra=()):
        """One matched group, each device split into equal parallel parts, point-symmetric over
        as few rows as fit ROW_BUDGET. A PMOS part is at most 2 * TAP_REACH wide, so that the
        well tie under its row reaches its far edge (LU.a)."""
        if not devs and not extra:
            return []
        devs = sorted(devs, key=lambda d: d["name"])
        pmos = MOS_PCELL[devs[0]["model"]][1] == "p" if devs else True
        wmax = max(spice_value(d["params"]["w"]) * 1e6 for d in devs) if devs else 0
        lmax = max([spice_value(d["params"]["l"]) * 1e6 for d in devs] + [0])
        # an NMOS channel's middle from the tap columns beside the part (its Activ is about
        # L + 0.68 um long): beyond TAP_REACH, tie strips under and over its row
        strip = not pmos and (lmax + 0.68) / 2 + GAP_TAP > TAP_REACH
        split = 1
        if devs and all(d["params"].get("ng", "1") == "1" and
                        spice_value(d["params"]["w"]) >= 2e-6 for d in devs):
            split = 2
            if pmos:
                split = 2 * int(math.ceil(wmax / (2 * TAP_REACH) - 1e-9))
                split = max(split, 2)
            elif strip:     # each strip reaches half the band, less its gap to the band
                split = 2 * int(math.ceil(wmax / (2 * (2 * TAP_REACH - 2.0)) - 1e-9))
                split = max(split, 2)
        n = len(devs) * split
        per_col = lmax + 0.68 + GAP_TAP * 2 + TAP_W
        cols = max(1, min(n, int(ROW_BUDGET // per_col))) if n else 0
        nrows = int(math.ceil(n / cols)) if n else 1
        while n and n % nrows:
            nrows += 1
        nrows = min(nrows, max(max_rows, nrows))
        cols = n // nrows if n else 0
        grid = centroid_grid([(d["name"], split) for d in devs], nrows, cols) if n else [[]]
        byname = {d["name"]: d for d in devs}
        rows = []
        well = None
        # a dummy at each end of each row: as tall as the parts, DUMMY_L long, gate, source and
        # drain on the body net (shorted, so LVS drops it), so that the end parts see a gate
        # and the well's edge at the same distance as the inner ones
        dummy = None
        if n:
            d0 = devs[0]
            wpart = max(spice_value(d["params"]["w"]) for d in devs) / split
            dl = min(DUMMY_L * 1e-6, min(spice_value(d["params"]["l"]) for d in devs))
            dummy = (self.key(d0, wpart, dl), None, [d0["nets"][3]] * 3)
        for r in range(nrows):
            items = [dummy] if dummy else []
            for c in range(cols):
                d = byname[grid[r][c]]
                w = spice_value(d["params"]["w"]) / split
                items.append((self.key(d, w), d["name"], d["nets"][:3]))
                if MOS_PCELL[d["model"]][1] == "p":
                    well = d["nets"][3]
            if dummy:
                items.append(dummy)
            if r == 0 and extra:
                # the row's other devices, in parallel parts no taller than the matched ones
                hmax = max([spice_value(d["params"]["w"]) / split for d in devs] + [0])
                for d in extra:
                    w = spice_value(d["params"]["w"])
                    k = parts_within(w, hmax) if d["params"].get("ng", "1") == "1" else 1
                    items += [(self.key(d, w / k), d["name"], d["nets"][:3])] * k
                well = well or extra[0]["nets"][3]
            rows.append(("%s%d" % (role, r), [{"items": items, "well": well, "hv": True,
                                              "tap_groups": None, "strip": strip}]))
        return rows

    def mirror_rows(self, devs, nrows=2):
        """The unit array: groups by name stem, point-symmetric, a dummy at each row end."""
        if not devs:
            return []
        stems = {}
        for d in devs:
            stems.setdefault(d["name"].rsplit("_", 1)[0], []).append(d)
        keys = {self.key(d) for d in devs}
        if len(keys) != 1:
            raise SystemExit("hold_core.py: mirror units differ in size: %s" % sorted(keys))
        unit = keys.pop()
        order = sorted(stems)                       # XM0, XM1H, XM1L
        n = len(devs)
        cols = int(math.ceil(n / nrows))
        grid = centroid_grid([(s, len(stems[s])) for s in order], nrows, cols)
        # snake order through the grid: row 0 left to right, row 1 right to left, ...
        snake = []
        for r in range(nrows):
            cs = range(cols) if r % 2 == 0 else range(cols - 1, -1, -1)
            snake += [(r, c) for c in cs]
        ground = "VSS"
        chains = {s: chain_order(stems[s], ground) for s in order}
        taken = {s: 0 for s in order}
        cellmap = {}
        for (r, c) in snake:
            s = grid[r][c]
            if s is None:
                continue
            cellmap[(r, c)] = chains[s][taken[s]]
            taken[s] += 1
        rows = []
        self.mirror_grid = grid
        tap_groups = None
        for r in range(nrows):
            items = [(unit, None, ["VSS", "VSS", "VSS"])]        # dummy
            for c in range(cols):
                d = cellmap.get((r, c))
                items.append((unit, d["name"], d["nets"][:3]) if d else
                             (unit, None, ["VSS", "VSS", "VSS"]))
            items.append((unit, None, ["VSS", "VSS", "VSS"]))    # dummy
            rows.append(("mirror%d" % r, [{"items": items, "well": None, "hv": True,
                                           "tap_groups": tap_groups}]))
        return rows


# ---------------------------------------------------------------------------------------------
# CHANNELS AND SPINES

def sym_sizes(n, k):
    """n items in k or more groups whose sizes read the same from both ends."""
    while True:
        base, rem = divmod(n, k)
        if rem % 2 == 0 or k % 2 == 1:
            break
        k += 1
    sizes = [base] * k
    if rem % 2:
        sizes[k // 2] += 1
        rem -= 1
    lows = [i for i in range((k - 1) // 2, -1, -1) if i < k - 1 - i]   # nearest the middle first
    for a in range(rem // 2):
        sizes[lows[a]] += 1
        sizes[k - 1 - lows[a]] += 1
    return sizes


def left_edge(intervals):
    """Track index for each (net, x0, x1), packing non-overlapping intervals on one track."""
    ends, out = [], {}
    for net, x0, x1 in sorted(intervals, key=lambda t: (t[1], t[2], t[0])):
        for t, e in enumerate(ends):
            if x0 - e >= 0.6:
                ends[t] = x1
                out[net] = t
                break
        else:
            ends.append(x1)
            out[net] = len(ends) - 1
    return out, len(ends)


def merge_small(rows):
    """The short rows (hv NMOS switches and cascodes, lv logic) go beside the mirror array,
    the switches and cascodes beside the row where the series stacks end."""
    mirror = [r for r in rows if r.name.startswith("mirror")]
    out = [r for r in rows]
    for name, host in (("hvn", mirror[-1:]), ("logic", mirror[:1])):
        small = [r for r in out if r.name == name]
        if not small or not host or host[0].width + GAP_SEG + small[0].width > ROW_BUDGET:
            continue
        h = host[0]
        merged = Row(h.name + "+" + name, h.segments + small[0].segments)
        out = [merged if r is h else r for r in out if r is not small[0]]
        mirror = [merged if r is h else r for r in mirror]
    return out


def build(netlist, outdir):
    ports, devices = read_netlist(netlist)
    plan = Plan(ports, devices)
    rows_plan = plan.build()
    cells = make_pcells(sorted(plan.specs.values(), key=lambda s: s["cell"]), outdir)
    moscache = {}

    def mos_of(key):
        if key not in moscache:
            spec = plan.specs[key]
            moscache[key] = MosCell(cells[spec["cell"]], int(spec["params"]["ng"]))
        return moscache[key]

    rows = []
    for name, segs in rows_plan:
        segments = []
        for s in segs:
            items = []
            for key, dname, (d, g, sn) in s["items"]:
                items.append(mos_item(dname or "dummy", mos_of(key), d, g, sn))
            segments.append(Segment(items, well=s["well"], hv=s["hv"], tap_groups=s["tap_groups"],
                                    strip=s.get("strip", False)))
        rows.append(Row(name, segments))
    rows = merge_small(rows)

    lib = gdstk.Library("hold_core_lib", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("hold_core")
    dw = Drawing(top)

    # pins per channel in row-local x (rows share x); draw rows later, once y is known
    # first a dry pass for the pins: draw into a scratch cell
    scratch = Drawing(gdstk.Cell("scratch"))
    for r in rows:
        r.draw(scratch, 0.0, 0.0)
    channels = []
    for ri, r in enumerate(rows):
        channels.append((ri, "sd", r.pins["sd"]))
        channels.append((ri, "g", r.pins["g"]))
        r.pins = {"sd": [], "g": []}
    width = max(r.width for r in rows)
    # nets that leave their channel get a spine; ports and the capacitor's nets on the left
    where = {}
    for ri, kind, pins in channels:
        for net, x, _ in pins:
            where.setdefault(net, set()).add((ri, kind))
    cap_nets = sorted({n for c in plan.caps for n in c["nets"]})
    spine_nets = sorted(n for n in where if len(where[n]) > 1 or n in ports or n in cap_nets)
    for n in ports:
        if n not in where:
            raise SystemExit("hold_core.py: port %s has no device" % n)
    # ports and the capacitor's nets: spines in a corridor on the left (labels, straps); the
    # bottom plate's net between the two supplies. Other nets: a spine among their own pins.
    first = [n for n in ("VDD", "VSS") if n in spine_nets]
    quiet = [n for n in cap_nets if n not in ports and n not in first]
    left = first[:1] + quiet + first[1:]
    left += [n for n in ports + cap_nets if n not in left]
    x_rows = snap(len(left) * SPINE_PITCH + 3.0)
    spine_x = {n: snap(1.0 + i * SPINE_PITCH) for i, n in enumerate(left)}
    order = {(ri, kind): 2 * ri + (kind == "g") for ri, kind, _ in channels}
    # no spine of another net passes over a device whose gate is on the hold node
    guarded = [(2 * ri, 2 * ri + 1, x_rows + it.x - 1.0, x_rows + it.x + it.width + 1.0)
               for ri, r in enumerate(rows) for it in r.items
               if it.kind == "mos" and it.nets["g"] in quiet]
    local = []                                       # (x, first channel, last channel)
    for n in spine_nets:
        if n in spine_x:
            continue
        xs = sorted(x_rows + x for _, _, pins in channels for net, x, _ in pins if net == n)
        span = sorted(order[c] for c in where[n])
        lo, hi = span[0], span[-1]
        x0 = xs[len(xs) // 2] + SPINE_PITCH / 2
        for k in range(2 * int(width // SPINE_PITCH) + 4):   # nearest the pins first, any x
            x = snap(x0 + (k + 1) // 2 * SPINE_PITCH * (1 if k % 2 else -1))
            if x > x_rows and x < x_rows + width + 2.0 and all(abs(x - ox) >= SPINE_PITCH or h2 < lo or l2 > hi
                                  for ox, l2, h2 in local) and \
                    all(not (ga <= x <= gb) or c1 < lo or c0 > hi for c0, c1, ga, gb in guarded):
                break
        else:
            raise SystemExit("hold_core.py: no room for a spine of %s" % n)
        local.append((x, lo, hi))
        spine_x[n] = x
    # tracks per channel
    tracks = {}
    for ri, kind, pins in channels:
        iv = {}
        for net, x, _ in pins:
            gx = x_rows + x
            a, b = iv.get(net, (gx, gx))
            iv[net] = (min(a, gx), max(b, gx))
        ints = []
        for net, (a, b) in iv.items():
            if net in spine_x:
                a, b = min(a, spine_x[net]), max(b, spine_x[net])
            ints.append((net, a - 0.15, b + 0.15))
        tracks[(ri, kind)] = left_edge(ints)
    # rows stacked bottom to top
    y = 0.0
    row_y = []
    for ri, r in enumerate(rows):
        n_sd = tracks[(ri, "sd")][1]
        n_g = tracks[(ri, "g")][1]
        below = r.sd_margin + n_sd * TRACK_PITCH + 0.3
        if r.has_strip:
            below = max(below, WELL_BOTTOM + 0.3)
        gate_top = max([it.mos.act[3] - it.mos.act[1] for it in r.items if it.kind == "mos"]
                       + [0.0]) + CONT_POLY_ACT + CONT + CONT_ENC
        gate_top += r.g_shift
        above = gate_top + CH_MARGIN + n_g * TRACK_PITCH + 0.3
        above = max(above, r.band + WELL_M + 0.3, gate_top + TGO_M + 0.3)
        oy = snap(y + below)
        row_y.append((oy, gate_top))
        y = oy + above + ROW_GAP
    height = y - ROW_GAP

    # draw rows and route their channels
    track_y = {}
    for ri, r in enumerate(rows):
        oy, gate_top = row_y[ri]
        r.draw(dw, x_rows, oy)
        for kind in ("sd", "g"):
            assign, n = tracks[(ri, kind)]
            pins = r.pins[kind]
            ys = {}
            for net, t in assign.items():
                if kind == "sd":
                    ys[net] = snap(oy - r.sd_margin - 0.15 - t * TRACK_PITCH)
                else:
                    ys[net] = snap(oy + gate_top + CH_MARGIN + 0.15 + t * TRACK_PITCH)
            for net, x, yedge in pins:
                ty = ys[net]
                into = 0.1 if kind == "sd" else -0.1      # overlap the strip or the gate pad
                dw.rect("M1", x - STUB_W / 2, ty, x + STUB_W / 2, yedge + into)
                dw.via(x, ty, "M1", "V1", "M2")
            for net in sorted(ys):
                xs = [x for n2, x, _ in pins if n2 == net]
                if net in spine_x:
                    xs.append(spine_x[net])
                    dw.via(spine_x[net], ys[net], "M2", "V2", "M3")
                    track_y.setdefault(net, []).append(ys[net])
                dw.rect("M2", min(xs) - 0.15, ys[net] - TRACK_W / 2, max(xs) + 0.15,
                        ys[net] + TRACK_W / 2)

    # hold capacitor: a grid of cap_cmim over the analog rows, right of the left corridor
    caps = plan.caps
    cap_info = None
    if caps:
        cap_top = sorted({c["nets"][0] for c in caps})
        cap_bot = sorted({c["nets"][1] for c in caps})
        if len(cap_top) != 1 or len(cap_bot) != 1 or \
                len({(c["params"]["w"], c["params"]["l"]) for c in caps}) != 1:
            raise SystemExit("hold_core.py: the cap_cmim devices are not one bank of equal units")
        cap_key = "cmim_" + caps[0]["params"]["w"] + "_" + caps[0]["params"]["l"]
        cell = cells[plan.specs[cap_key]["cell"]]
        m5 = layer_boxes(cell, "M5")[0]
        tm1 = layer_boxes(cell, "TM1")[0]
        pitch_x = snap(m5[2] - m5[0])
        pitch_y = snap(m5[3] - m5[1])
        x_cap = snap(x_rows + 10.0)
        ncols = max(1, int((x_rows + width - x_cap) // pitch_x))
        nrows_c = int(math.ceil(len(caps) / ncols))
        ncols = int(math.ceil(len(caps) / nrows_c))          # a full grid where the count allows
        for i in range(len(caps)):
            cx = x_cap + (i % ncols) * pitch_x - m5[0]
            cy = 1.0 + (i // ncols) * pitch_y - m5[1]
            top.add(gdstk.Reference(cell, (snap(cx), snap(cy))))
        # top plates joined on TopMetal1 across the gaps; bottom plates abut on Metal5. An 8 um
        # bridge leaves a notch the width of the gap on each side of it, so where the PCell's
        # gap is under TM1.b (58 um plates: 1.24 um) the whole gap is filled, corners too.
        tx0 = x_cap - m5[0] + tm1[0]
        tw = tm1[2] - tm1[0]
        th = tm1[3] - tm1[1]
        fill = min(pitch_x - tw, pitch_y - th) < TM1_SPACE
        for i in range(len(caps)):
            c, r = i % ncols, i // ncols
            bx = tx0 + c * pitch_x
            by = 1.0 - m5[1] + tm1[1] + r * pitch_y
            right = c + 1 < ncols and i + 1 < len(caps)
            up = i + ncols < len(caps)
            if fill:
                corner = right and up and i + ncols + 1 < len(caps)
                if right:
                    dw.rect("TM1", bx + tw - 1, by, bx + pitch_x + 1,
                            by + (pitch_y if corner else th))
                if up:
                    dw.rect("TM1", bx, by + th - 1, bx + tw, by + pitch_y + 1)
                continue
            if right:
                dw.rect("TM1", bx + tw - 1, by + th / 2 - 4, bx + pitch_x + 1, by + th / 2 + 4)
            if up:
                dw.rect("TM1", bx + tw / 2 - 4, by + th - 1, bx + tw / 2 + 4, by + pitch_y + 1)
        cap_y0 = 1.0
        # top plate (VSS): TopMetal1 to a Metal5 island left of the plates, down to Metal3
        net_t, net_b = cap_top[0], cap_bot[0]
        yt = snap(cap_y0 + pitch_y / 2 - 12)
        isl = (x_cap - 10.0, yt - 4.0, x_cap - 3.0, yt + 4.0)
        dw.rect("M5", *isl)
        dw.rect("TM1", isl[0], isl[1], tx0 + 2, isl[3])
        dw.via((isl[0] + isl[2]) / 2, yt, "M5", "TV1", "TM1", nx=4, ny=4, size=0.42, space=0.42,
               enc=0.45)
        dw.via((isl[0] + isl[2]) / 2, yt, "M4", "V4", "M5", nx=4, ny=4)
        dw.rect("M4", spine_x[net_t] - 0.5, yt - 1.0, x_cap + 1.0, yt + 1.0)
        dw.via(spine_x[net_t], yt, "M3", "V3", "M4", nx=1, ny=3)
        track_y.setdefault(net_t, []).append(yt)
        # bottom plate (bn2): Metal5 plate down to Metal4 and the spine
        yb = snap(cap_y0 + pitch_y / 2 + 12)
        xb = x_cap + 5.0
        dw.via(xb, yb, "M4", "V4", "M5", nx=4, ny=4)
        dw.rect("M4", spine_x[net_b] - 0.5, yb - 1.0, xb, yb + 1.0)
        dw.via(spine_x[net_b], yb, "M3", "V3", "M4", nx=1, ny=3)
        track_y.setdefault(net_b, []).append(yb)
        # Metal4 shield on the top plate's net under the bottom plates: the hold node sees only
        # its own plates and gates, not the wires of the rows under it (p1b, sq2, sn4, g2, ...)
        # a comb, since Metal4 wider than 30 um needs slits (Slt.c): strips joined on the right
        # beyond the plate's edges by SHIELD_MARGIN, so that its fringe ends on the shield too
        x_right = x_cap + ncols * pitch_x
        y_top = cap_y0 + nrows_c * pitch_y
        sx0, sx1 = x_cap - SHIELD_MARGIN, x_right + SHIELD_MARGIN
        sy0, sy1 = cap_y0 - SHIELD_MARGIN, y_top + SHIELD_MARGIN
        # the gaps between strips lie inside device bands, where no Metal2 track runs
        bands = [(row_y[ri][0] + 0.5, row_y[ri][0] + r.band - 0.5) for ri, r in enumerate(rows)]
        comb = [gdstk.rectangle((sx1 - SHIELD_SPINE, sy0), (sx1, sy1))]
        y = sy0
        while y < sy1 - 1.0:
            if y + SHIELD_STRIP >= sy1:
                y1 = sy1
            else:
                slots = [min(b1 - SHIELD_GAP, y + SHIELD_STRIP) for b0, b1 in bands
                         if min(b1 - SHIELD_GAP, y + SHIELD_STRIP) >= max(b0, y + 8.0)]
                y1 = snap(max(slots)) if slots else y + SHIELD_STRIP
            comb.append(gdstk.rectangle((sx0, y), (sx1, y1)))
            y = y1 + SHIELD_GAP
        # the opening for bn2's strap; where a strip's edge lies within 1 um of it, the opening
        # takes that edge, so that no sliver of Metal4 is left (M4.a)
        c0, c1 = yb - 3.0, yb + 3.0
        for p in comb[1:]:
            (_, e0), (_, e1) = p.bounding_box()
            if 0 < c0 - e0 < 1.0:
                c0 = e0
            if 0 < e1 - c1 < 1.0:
                c1 = e1
        cut = [gdstk.rectangle((sx0 - 1.0, c0), (xb + 3.0, c1))]
        for poly in gdstk.boolean(gdstk.boolean(comb, [], "or"), cut, "not",
                                  layer=LAY["M4"][0], datatype=LAY["M4"][1]):
            top.add(poly)
        height = max(height, cap_y0 + nrows_c * pitch_y + 1.0)
        cap_info = {"grid": [ncols, nrows_c], "x0": x_cap, "y0": cap_y0,
                    "x1": round(x_cap + ncols * pitch_x, 3), "y1": round(y_top, 3)}

    # spines and port labels
    for net, x in sorted(spine_x.items()):
        ys = track_y.get(net, [])
        if not ys:
            continue
        y0, y1 = min(ys) - 0.5, max(ys) + 0.5
        if net in ports:
            y0 = min(y0, -0.5)
        dw.rect("M3", x - TRACK_W / 2, y0, x + TRACK_W / 2, y1)
        if net in ports:
            dw.rect(M3_PIN, x - TRACK_W / 2, y0, x + TRACK_W / 2, y0 + 1.0)
            top.add(gdstk.Label(net, (x, snap(y0 + 0.5)), layer=M3_TEXT[0], texttype=M3_TEXT[1]))

    for c in sorted({id(r.mos.cell): r.mos.cell for row in rows for r in row.items
                     if r.kind == "mos"}.values(), key=lambda c: c.name):
        lib.add(c)
    for c in sorted({cells[s["cell"]].name: cells[s["cell"]] for s in plan.specs.values()
                     if s["pcell"] == "cmim"}.values(), key=lambda c: c.name):
        lib.add(c)
    lib.add(top)
    gds = os.path.join(outdir, "hold_core.gds")
    lib.write_gds(gds, max_points=8190, timestamp=datetime.datetime(2025, 1, 1))
    bb = top.bounding_box()
    return {"gds": gds, "width_um": round(bb[1][0] - bb[0][0], 2),
            "height_um": round(bb[1][1] - bb[0][1], 2),
            "rows": [{"name": r.name, "x": x_rows, "y_band": round(row_y[i][0], 3),
                      "width": round(r.width, 2), "band": round(r.band, 2),
                      "devices": [it.name for it in r.items if it.kind == "mos"]}
                     for i, r in enumerate(rows)],
            "caps": cap_info,
            "mirror_grid": getattr(plan, "mirror_grid", None),
            "spines": {n: spine_x[n] for n in sorted(spine_x)}}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", nargs="+", default=HOLD_FILES,
                    help="the hold core's cell files, hold_core first")
    ap.add_argument("--out", default="build/layout")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    lvs_netlist(args.netlist, os.path.join(args.out, "hold_core_lvs.spice"))
    info = build(args.netlist, args.out)
    with open(os.path.join(args.out, "hold_core.json"), "w") as f:
        json.dump(info, f, indent=1)
    print("hold_core: %s, %.1f x %.1f um" % (info["gds"], info["width_um"], info["height_um"]))


if __name__ == "__main__":
    main()
