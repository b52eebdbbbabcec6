#!/usr/bin/env python3
"""Sizing tables from ngspice sweeps of the kit's devices; writes tables/*.csv."""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.ngspice import MODELS, run  # noqa: E402

TEMPS = (0, 27, 70)
WIDTH_UM = 10.0
LENGTHS = {
    "lv_nmos": (0.13, 0.5, 1.0, 2.0, 5.0),
    "lv_pmos": (0.13, 0.5, 1.0, 2.0, 5.0),
    "hv_nmos": (0.45, 1.0, 2.0, 5.0),
    "hv_pmos": (0.4, 1.0, 2.0, 5.0),
}
VDS = 0.5
VGS_STEP = 0.01
TUNNEL_VOLTS = sorted({round(10 ** (e / 8), 6) for e in range(-24, 1)} | {1.3})
TUNNEL_SIDES = {"lv_pmos": (10.0, 10.0), "hv_nmos": (10.0, 10.0)}
# absolute tolerance of the sweep: the thick hv oxide's current lies below 1e-18 A on 100 um2, and
# at 1e-21 each of its points takes minutes at gmin 1e-18, so its rows read the 1e-18 A floor
TUNNEL_ABSTOL = {"lv_pmos": "1e-21", "hv_nmos": "1e-18"}
# shapes of the tunnelling element: the leak near zero volts follows the gate edge, the programming
# current the area, so both are swept against width and length at the two ends that size Mc
SHAPES = ((0.15, 5.0), (0.15, 20.0), (0.15, 100.0), (0.15, 300.0), (0.15, 500.0), (0.15, 1000.0),
          (0.3, 20.0), (0.5, 20.0), (1.0, 20.0), (0.5, 5.0))
SHAPE_CORNERS = (("ff", 70), ("tt", 70), ("tt", 27), ("ss", 0))
SHAPE_VOLTS = (-0.001, 0.001, 0.3, 0.4, 0.5, 0.6, 0.75, 0.95)
# the down element beside Mc: an lv NMOS with its gate on bn2, source and drain on bn1 and body on
# VSS, swept as it sits in the hold node, against Mc itself (well, source and drain on bn1). Points
# are (bn1, bn2): a refresh pulling bn2 down (bn1 at A1's low end), hold (bn1 within 1 mV of bn2 at
# each corner's bn: 0.22 V fast, 0.345 V typical, 0.435 V slow) and the first programming (bn2 at 0)
DOWN_SHAPES = (tuple(("lv_nmos", 0.15, l) for l in (0.13, 0.5, 1.0, 1.5, 2.0, 3.0, 5.0))
               + (("lv_nmos", 0.3, 1.0), ("lv_nmos", 0.3, 1.5), ("lv_nmos", 0.5, 1.0),
                  ("lv_nmos", 1.0, 1.0), ("lv_pmos", 0.15, 500.0)))
DOWN_CORNERS = (("ff", 27), ("ff", 70), ("tt", 27), ("tt", 70), ("ss", 0))
DOWN_POINTS = (tuple((b1, b2) for b1 in (0.0, 0.02) for b2 in (0.2, 0.22, 0.26, 0.3, 0.35, 0.44))
               + tuple((vh, round(vh + d, 4)) for vh in (0.22, 0.345, 0.435) for d in (-0.001, 0.0, 0.001))
               + ((0.5, 0.0), (0.8, 0.0)))


def lib_lines(process="tt", res="typ"):
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
            f".lib {MODELS}/cornerMOShv.lib mos_{process}\n"
            f".lib {MODELS}/cornerRES.lib res_{res}\n")


def kind(device):
    return device.split("_")[1]


def wrdata_rows(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if parts:
            rows.append([float(p) for p in parts])
    if not rows:
        raise RuntimeError(f"{path}: no data")
    return rows


# GM/ID AGAINST ID/W, SATURATION
def gmid_deck(device, length, temp):
    sign = 1 if kind(device) == "nmos" else -1
    return f"""gm/id sweep {device} L={length}u T={temp}
{lib_lines()}
.temp {temp}
.options abstol=1e-16 reltol=1e-4
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_{device} w={WIDTH_UM}u l={length}u as={WIDTH_UM * 0.5}p ad={WIDTH_UM * 0.5}p ps={2 * WIDTH_UM + 1}u pd={2 * WIDTH_UM + 1}u
.control
dc vg 0 {sign * 1.2} {sign * VGS_STEP}
let id = abs(vd#branch)
let gm = abs(deriv(id))
wrdata gmid.txt id gm
.endc
.end
"""


def gmid_rows(device, length, temp, work):
    folder = work / f"gmid_{device}_{length}_{temp}"
    run(gmid_deck(device, length, temp), folder, timeout=300)
    rows = []
    for r in wrdata_rows(folder / "gmid.txt"):
        vgs, current, _, gm = abs(r[0]), r[1], r[2], r[3]
        if current <= 0:
            raise RuntimeError(f"{folder}: non-positive drain current at vgs={vgs}")
        rows.append((device, length, temp, round(vgs, 4), f"{current / WIDTH_UM:.4e}",
                     f"{gm / current:.3f}"))
    return rows


# OFF CURRENT AGAINST VDS, VGS = 0
def leak_deck(device, length, temp):
    sign = 1 if kind(device) == "nmos" else -1
    return f"""off-current sweep {device} L={length}u T={temp}
{lib_lines()}
.temp {temp}
.options abstol=1e-17 reltol=1e-4 gmin=1e-18
vd d 0 0
xm d 0 0 0 sg13_{device} w={WIDTH_UM}u l={length}u as={WIDTH_UM * 0.5}p ad={WIDTH_UM * 0.5}p ps={2 * WIDTH_UM + 1}u pd={2 * WIDTH_UM + 1}u
.control
dc vd 0 {sign * 1.35} {sign * 0.05}
let id = abs(vd#branch)
wrdata leak.txt id
.endc
.end
"""


def leak_rows(device, length, temp, work):
    folder = work / f"leak_{device}_{length}_{temp}"
    run(leak_deck(device, length, temp), folder, timeout=300)
    return [(device, length, temp, round(abs(r[0]), 3), f"{r[1] / WIDTH_UM:.4e}")
            for r in wrdata_rows(folder / "leak.txt") if abs(r[0]) > 0.01]


# GATE TUNNELLING: GATE AGAINST SOURCE, DRAIN AND BODY TIED
def tunnel_deck(device, process, temp):
    width, length = TUNNEL_SIDES[device]
    abstol = TUNNEL_ABSTOL[device]
    return f"""gate tunnelling {device} {process} T={temp}
{lib_lines(process)}
.temp {temp}
* gmin 1e-18: at the default 1e-12 S the hv rows read 4e-14 A/um2 per volt, which is gmin alone
.options abstol={abstol} reltol=1e-6 gmin=1e-18
vb b 0 0
vg g 0 0
xm b g b b sg13_{device} w={width}u l={length}u as={width * 0.5}p ad={width * 0.5}p ps={2 * width + 1}u pd={2 * width + 1}u
.control
dc vb 0 0.02 0.0005
wrdata fine_up.txt -vb#branch
dc vb 0 -0.02 -0.0005
wrdata fine_down.txt -vb#branch
dc vb 0 1.3 0.005
wrdata coarse_up.txt -vb#branch
dc vb 0 -1.3 -0.005
wrdata coarse_down.txt -vb#branch
.endc
.end
"""


def interpolate(points, volts):
    """Current at VOLTS from a sorted sweep, linear between neighbours."""
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if v0 <= volts <= v1:
            return i0 + (i1 - i0) * (volts - v0) / (v1 - v0)
    raise RuntimeError(f"{volts} V lies outside the sweep")


def tunnel_rows(device, process, temp, work):
    folder = work / f"tunnel_{device}_{process}_{temp}"
    run(tunnel_deck(device, process, temp), folder, timeout=600)
    width, length = TUNNEL_SIDES[device]
    rows = []
    for sign, fine, coarse in ((1, "fine_up", "coarse_up"), (-1, "fine_down", "coarse_down")):
        sweep = {}
        for name in (coarse, fine):
            for r in wrdata_rows(folder / f"{name}.txt"):
                sweep[round(abs(r[0]), 6)] = sign * r[1]
        points = sorted(sweep.items())
        for volts in TUNNEL_VOLTS:
            current = interpolate(points, volts)
            if device.startswith("lv") and volts >= 0.01 and current <= 0:
                raise RuntimeError(f"{folder}: current {current} against {sign * volts} V has the wrong sign")
            # vox: tied side minus gate; current flows from the tied side into the gate
            rows.append((device, process, temp, width, length, f"{sign * volts:.6g}",
                         f"{sign * current / (width * length):.4e}"))
    return sorted(rows, key=lambda r: float(r[5]))


# TUNNELLING ELEMENT SHAPES: CURRENT AGAINST THE TIED SIDE MINUS THE GATE
def shape_deck(process, temp):
    lines = [f"tunnelling element shapes {process} T={temp}", lib_lines(process), f".temp {temp}",
             ".options abstol=1e-21 reltol=1e-6 gmin=1e-20"]
    for k, (w, l) in enumerate(SHAPES):
        lines.append(f"v{k} b{k} 0 0")
        lines.append(f"xm{k} b{k} 0 b{k} b{k} sg13_lv_pmos w={w}u l={l}u ng=1 as={0.34 * w:.4g}p ad={0.34 * w:.4g}p "
                     f"ps={2 * w + 0.68:.4g}u pd={2 * w + 0.68:.4g}u")
    lines.append(".control")
    for volts in SHAPE_VOLTS:
        lines += [f"alter v{k} dc = {volts}" for k in range(len(SHAPES))]
        lines.append("op")
        for k in range(len(SHAPES)):
            lines += [f"let i{k} = 0 - v{k}#branch", f"print i{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shape_rows(process, temp, work):
    log = run(shape_deck(process, temp), work / f"shapes_{process}_{temp}", timeout=600)
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("i") and " = " in line]
    if len(values) != len(SHAPES) * len(SHAPE_VOLTS):
        raise RuntimeError(f"shapes {process} {temp}: expected {len(SHAPES) * len(SHAPE_VOLTS)} values, read {len(values)}")
    rows = []
    for j, volts in enumerate(SHAPE_VOLTS):
        for k, (w, l) in enumerate(SHAPES):
            rows.append(("lv_pmos", process, temp, w, l, volts, f"{values[j * len(SHAPES) + k]:.4e}"))
    return rows


# DOWN ELEMENT: CURRENTS OUT OF BN2 (GATE) AND BN1 (SOURCE, DRAIN, AND MC'S WELL) AS IN THE HOLD NODE
# One device a deck, one operating point a point (alter, op), abstol 1e-18. With several devices a
# deck a third of the points failed gmin and source stepping and some converged to gate currents of
# microamps; DC sweeps of the gate stalled for minutes at some points, at abstol 1e-19 too. A point
# is solved twice (the second from the first's solution) and refused when a current exceeds 100 pA for
# an NMOS (the largest read 46 pA) or 20 nA for Mc (3 nA at 0.8 V, ff 70 C): the failed points read
# 0.4 nA to 2 uA. Mc's rows here resolve only about 4 fA (abstol 1e-18 against its nanoamps at 0.8 V);
# its hold slope is in tunnel_shapes.csv. 0.3/2 um is left out: one of its points at tt failed both ways.
DOWN_LIMIT = {"lv_nmos": 1e-10, "lv_pmos": 2e-8}


def down_deck(process, temp, device, w, l):
    body = "s" if device == "lv_pmos" else "0"
    lines = [f"down element {device} {w}/{l} {process} T={temp}", lib_lines(process), f".temp {temp}",
             ".options abstol=1e-18 reltol=1e-6 gmin=1e-20",
             "vs s 0 0", "vg g 0 0",
             f"xm s g s {body} sg13_{device} w={w}u l={l}u ng=1 as={0.34 * w:.4g}p ad={0.34 * w:.4g}p "
             f"ps={2 * w + 0.68:.4g}u pd={2 * w + 0.68:.4g}u", ".control"]
    for bn1, bn2 in DOWN_POINTS:
        lines += [f"alter vs dc = {bn1}", f"alter vg dc = {bn2}", "op", "op",
                  "let ig = 0 - vg#branch", "print ig", "let is = 0 - vs#branch", "print is"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def down_rows(process, temp, work):
    rows = []
    for device, w, l in DOWN_SHAPES:
        folder = work / f"down_{process}_{temp}" / f"{device}_{w}_{l}"
        log = run(down_deck(process, temp, device, w, l), folder, timeout=600)
        values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith(("ig =", "is ="))]
        if len(values) != 2 * len(DOWN_POINTS) or max(abs(v) for v in values) > DOWN_LIMIT[device]:
            raise RuntimeError(f"{folder}: {len(values)} of {2 * len(DOWN_POINTS)} values, or one over "
                               f"{DOWN_LIMIT[device]} A")
        for j, (bn1, bn2) in enumerate(DOWN_POINTS):
            rows.append((device, process, temp, w, l, bn1, bn2, f"{values[2 * j]:.4e}", f"{values[2 * j + 1]:.4e}"))
    return rows


# RESISTORS AGAINST TEMPERATURE
def resistor_deck(res):
    temps = " ".join(str(t) for t in range(0, 71, 10))
    return f"""resistor temperature sweep {res}
{lib_lines(res=res)}
.options abstol=1e-15 reltol=1e-6
v1 a 0 1
v2 c 0 1
xr1 a 0 0 rppd w=1u l=100u b=0
xr2 c 0 0 rhigh w=1u l=100u b=0
.control
foreach t {temps}
set temp = $t
option temp = $t
op
print 1/i(v1) 1/i(v2)
end
.endc
.end
"""


def resistor_rows(res, work):
    folder = work / f"res_{res}"
    log = run(resistor_deck(res), folder)
    values = [abs(float(line.split("=")[1])) for line in log.splitlines()
              if line.startswith("1/i(v")]
    temps = list(range(0, 71, 10))
    if len(values) != 2 * len(temps):
        raise RuntimeError(f"{folder}: expected {2 * len(temps)} values, read {len(values)}")
    rows = []
    for k, t in enumerate(temps):
        rppd, rhigh = values[2 * k], values[2 * k + 1]
        rows.append(("rppd", res, t, f"{rppd:.2f}", f"{rppd / 100:.3f}"))
        rows.append(("rhigh", res, t, f"{rhigh:.2f}", f"{rhigh / 100:.3f}"))
    return rows


def write(path, header, rows, generator):
    with open(path, "w", newline="") as f:
        f.write(f"# generated by {generator}; do not edit\n")
        w = csv.writer(f)
        w.writerow(header)
        w.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tables")
    parser.add_argument("--work", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", choices=("shapes", "down"), help="remake one table alone")
    args = parser.parse_args()
    out, work = Path(args.out), Path(args.work)
    out.mkdir(parents=True, exist_ok=True)
    gen = "scripts/tables.py (make tables)"

    down_header = ["device", "process", "temp_c", "w_um", "l_um", "bn1_v", "bn2_v", "i_bn2_a", "i_bn1_a"]
    if args.only == "down":
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(down_rows, p, t, work) for p, t in DOWN_CORNERS]
            rows = [r for job in jobs for r in job.result()]
        write(out / "tunnel_down.csv", down_header, rows, gen)
        print(f"tables written to {out}")
        return

    if args.only == "shapes":
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(shape_rows, p, t, work) for p, t in SHAPE_CORNERS]
            rows = [r for job in jobs for r in job.result()]
        write(out / "tunnel_shapes.csv", ["device", "process", "temp_c", "w_um", "l_um", "vox_v", "i_a"], rows, gen)
        print(f"tables written to {out}")
        return

    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for device, lengths in LENGTHS.items():
            for length in lengths:
                for temp in TEMPS:
                    jobs[("gmid", device, length, temp)] = pool.submit(gmid_rows, device, length, temp, work)
                    jobs[("leak", device, length, temp)] = pool.submit(leak_rows, device, length, temp, work)
        for device in TUNNEL_SIDES:
            for process in ("tt", "ss", "ff"):
                for temp in TEMPS:
                    jobs[("tunnel", device, process, temp)] = pool.submit(tunnel_rows, device, process, temp, work)
        for res in ("typ", "bcs", "wcs"):
            jobs[("res", res)] = pool.submit(resistor_rows, res, work)
        for process, temp in SHAPE_CORNERS:
            jobs[("shapes", process, temp)] = pool.submit(shape_rows, process, temp, work)
        for process, temp in DOWN_CORNERS:
            jobs[("down", process, temp)] = pool.submit(down_rows, process, temp, work)
        results = {key: job.result() for key, job in jobs.items()}

    for device in LENGTHS:
        write(out / f"gmid_{device}.csv", ["device", "l_um", "temp_c", "vgs_v", "id_per_w_a_um", "gm_id_per_v"],
              [r for k, v in results.items() if k[0] == "gmid" and k[1] == device for r in v], gen)
        write(out / f"leak_{device}.csv", ["device", "l_um", "temp_c", "vds_v", "ioff_per_w_a_um"],
              [r for k, v in results.items() if k[0] == "leak" and k[1] == device for r in v], gen)
    write(out / "tunnel.csv", ["device", "process", "temp_c", "w_um", "l_um", "vox_v", "i_per_area_a_um2"],
          [r for k, v in results.items() if k[0] == "tunnel" for r in v], gen)
    write(out / "tunnel_shapes.csv", ["device", "process", "temp_c", "w_um", "l_um", "vox_v", "i_a"],
          [r for k, v in results.items() if k[0] == "shapes" for r in v], gen)
    write(out / "tunnel_down.csv", down_header, [r for k, v in results.items() if k[0] == "down" for r in v], gen)
    write(out / "resistors.csv", ["resistor", "corner", "temp_c", "r_ohm_w1_l100", "r_per_square_ohm"],
          [r for k, v in results.items() if k[0] == "res" for r in v], gen)
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()
