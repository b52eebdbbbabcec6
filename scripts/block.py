#!/usr/bin/env python3
"""Runs one block bench of benches/blocks at a corner and prints its figures."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ngspice import CORNERS, corner_header, figures, run  # noqa: E402

BENCHES = ROOT / "benches" / "blocks"


def deck_text(bench, corner, process=None, vdd=None, temp=None, params=None, seed=None,
              passives=None):
    """The bench with the corner header after its title and its includes made absolute.

    process swaps the MOS corner only (the crossings: ss at 1.32 V, ff at 1.0 V); a seed
    selects the mismatch libraries.
    """
    header = corner_header(corner, temp=temp, vdd=vdd, seed=seed, mismatch=seed is not None)
    if process:
        header = re.sub(r"mos_(tt|ss|ff)\b", f"mos_{process}", header)
    if passives:
        header = re.sub(r"(res|cap)_(typ|bcs|wcs)\b", lambda m: f"{m.group(1)}_{passives}", header)
    text = (BENCHES / bench).read_text()
    text = text.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = re.sub(r"^(\.include\s+)\.\./\.\./", lambda m: m.group(1) + str(ROOT) + "/", text, flags=re.M)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{bench}: no single .param {name} to set")
    title, _, body = text.partition("\n")
    return f"{title}\n{header}{body}"


def run_bench(bench, corner, process=None, vdd=None, temp=None, params=None, seed=None,
              passives=None):
    settings = [f"{key}{value}" for key, value in sorted((params or {}).items())]
    name = "_".join(filter(None, [bench.removesuffix(".sp"), corner, process, passives,
                                  vdd and f"{vdd}V", temp is not None and f"{temp}C",
                                  seed is not None and f"seed{seed}", *settings]))
    folder = ROOT / "build" / "blocks" / bench.split("_")[0] / name
    log = run(deck_text(bench, corner, process, vdd, temp, params, seed, passives), folder,
              name="run")
    found = figures(log)
    # rusage all: analysis time and step count of the transient, where the bench prints them
    for label, key in (("Total analysis time (seconds)", "cpu_s"), ("Accepted timepoints", "timepoints")):
        for line in log.splitlines():
            if line.strip().startswith(label):
                found[key] = float(line.split("=")[1])
    return found


# RUNS BEHIND THE VDDL-DOMAIN TABLES IN docs/notes/vddl.md
# (bench, corner, vdd, params); VDDL in the level_up runs is VDD/2 or the POR's assert level, and
# the step loads are the sequencer currents that vddl_reg_load.sp measured
CROSSINGS = (("slow_cold", 1.32), ("fast_hot", 1.0))
SUITE_VDDL = (
    [("level_up_switch.sp", c, None, {"vddl": v})
     for c, v in (("tt", 0.6), ("slow_cold", 0.5), ("fast_hot", 0.66))]
    + [("level_up_switch.sp", c, vdd, {"vddl": vdd / 2}) for c, vdd in CROSSINGS]
    + [("level_up_switch.sp", c, vdd, {"vddl": v})
       for c, vdd, v in (("tt", None, 0.34), ("slow_cold", None, 0.33), ("slow_cold", 1.32, 0.39))]
    + [("level_up_floor.sp", c, None, {}) for c in ("tt", "slow_cold", "fast_hot")]
    + [("level_up_floor.sp", c, vdd, {}) for c, vdd in CROSSINGS]
    + [("level_up_powerup.sp", c, None, {"tramp": r})
       for c in ("tt", "slow_cold", "fast_hot") for r in ("10u", "100m")]
    + [("por_threshold.sp", c, None, {}) for c in ("tt", "slow_cold", "fast_hot")]
    + [("por_threshold.sp", c, vdd, {}) for c, vdd in CROSSINGS]
    + [("por_powerup.sp", c, None, {"tramp": r})
       for c in ("tt", "slow_cold", "fast_hot") for r in ("10u", "100m")]
    + [("vddl_reg_load.sp", c, None, {"tramp": r})
       for c in ("tt", "slow_cold", "fast_hot") for r in ("10u", "100m")]
    + [("vddl_reg_load.sp", c, vdd, {}) for c, vdd in CROSSINGS]
    + [("vddl_reg_step.sp", c, vdd, {"iload": i})
       for c, vdd, i in (("tt", None, "4.4n"), ("slow_cold", None, "70p"), ("fast_hot", None, "225n"),
                         ("slow_cold", 1.32, "155p"), ("fast_hot", 1.0, "196n"))]
)


def suite_vddl():
    """Every run of SUITE_VDDL; a run that prints no figures, or fail != 0, counts as failed."""
    failed = 0
    for bench, corner, vdd, params in SUITE_VDDL:
        label = " ".join(filter(None, [bench, corner, vdd and f"{vdd} V",
                                       *[f"{k}={v}" for k, v in params.items()]]))
        try:
            found = run_bench(bench, corner, None, vdd, None, params)
        except Exception as exc:  # a run that cannot finish counts as failed
            print(f"{label}: {exc}")
            failed += 1
            continue
        failed += bool(found.get("fail", 1))
        shown = ", ".join(f"{k} = {v:.4g}" for k, v in found.items() if "_" in k or k == "fail")
        print(f"{label}: {shown}", flush=True)
    return 1 if failed else 0


# THE CROSSINGS: each settled block's shortest bench at slow and cold at the highest supply, fast
# and hot at the lowest, and the passives against the transistors (docs/notes/crossings.md)
CROSSING_CASES = (("slow_cold", 1.32, None), ("fast_hot", 1.0, None),
                  ("slow_cold", None, "bcs"), ("fast_hot", None, "wcs"))
# VDDL at each case, as vddl_reg_load.sp gave it there (3/8 VDD plus 73 to 92 mV, its vddl_v in
# this suite); the level shifter's switching runs at it. A param given as a dict takes its value
# from the case.
CROSSING_VDDL = dict(zip(CROSSING_CASES, (0.570, 0.467, 0.449, 0.586)))
CROSSING_BENCHES = (("comparator_hi_ramp.sp", {}), ("comparator_lo_ramp.sp", {}),
                    ("ramp_sources.sp", {"held": "1"}), ("sr_latch_logic.sp", {}),
                    ("oscillator_period.sp", {}), ("bias_start.sp", {}), ("stab_bias.sp", {}),
                    ("vddl_reg_load.sp", {}), ("por_threshold.sp", {}), ("level_up_floor.sp", {}),
                    ("level_up_switch.sp", {"vddl": CROSSING_VDDL}), ("hold_mirror.sp", {}))


def suite_crossings(names=None):
    """Every crossing of every bench of CROSSING_BENCHES (or of those named); a run that prints no
    figure, or fail != 0, counts as failed."""
    unknown = sorted(set(names or ()) - {bench for bench, _ in CROSSING_BENCHES})
    if unknown:  # a bench named but not in the list would run nothing and pass
        print(f"not in CROSSING_BENCHES: {' '.join(unknown)}", flush=True)
        return 1
    failed = 0
    for bench, params in CROSSING_BENCHES:
        if names and bench not in names:
            continue
        for case in CROSSING_CASES:
            corner, vdd, passives = case
            settings = {k: v[case] if isinstance(v, dict) else v for k, v in params.items()}
            label = " ".join(filter(None, [bench, corner, vdd and f"{vdd} V",
                                           passives and f"{passives} passives",
                                           *[f"{k}={v}" for k, v in settings.items()]]))
            try:
                found = run_bench(bench, corner, None, vdd, None, settings, None, passives)
            except Exception as exc:  # a run that cannot finish counts as failed
                print(f"{label}: {exc}", flush=True)
                failed += 1
                continue
            failed += bool(found.get("fail", 0)) or not found
            shown = ", ".join(f"{k} = {v:.4g}" for k, v in found.items())
            print(f"{label}: {shown}", flush=True)
    return 1 if failed else 0


def main():
    if sys.argv[1:] == ["--suite-vddl"]:
        return suite_vddl()
    if sys.argv[1:2] == ["--suite-crossings"]:
        return suite_crossings(sys.argv[2:])
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", help="file name under benches/blocks, e.g. core_sequence.sp (--suite-vddl: every run of the VDDL tables)")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--process", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"),
                        help="resistor and capacitor corner in place of the corner's own")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="run with the mismatch libraries and this seed")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args()
    params = dict(p.split("=", 1) for p in args.param)
    found = run_bench(args.bench, args.corner, args.process, args.vdd, args.temp, params, args.seed,
                      args.passives)
    if not found:
        print(f"{args.bench}: no figure printed", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    if found.get("fail", 0):
        print(f"{args.bench}: the bench reports fail = {found['fail']:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
