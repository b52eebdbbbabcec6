#!/usr/bin/env python3
"""CPU seconds per simulated second of the two whole-macro decks (make speed).

Each deck runs from power-up for a fixed simulated span at one corner; the CPU time is the
ngspice child's own (user + system, from wait4), not wall time.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ngspice import CORNERS, corner_header, spiceinit  # noqa: E402

LANDED_S_PER_S = 3440.0   # the landed `whole` deck (maxord 1, maxstep 1m), tt, schematic, before these decks changed
SPAN_S = 0.3              # simulated span of every benchmark run
DECKS = {                 # name: (deck, goal in CPU-s per simulated s)
    "cosim": ("benches/cosim/macro.sp", 100.0),
    "whole": ("benches/whole.sp", 500.0),
}
CELLS = ["divider", "bias_loop", "hold_mirror", "hold_node", "hold_amp", "hold_core", "ramp", "comparator_hi", "comparator_lo", "sr_latch",
         "vddl_reg", "por", "level_up", "sleep_timer"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
END = re.compile(r"^\s*t_end\s*=\s*([-+0-9.eE]+)\s*$", re.M)
STATS = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
         "iterations": "Transient iterations", "load_s": "Transient load time"}


class SpeedError(RuntimeError):
    pass


def deck_text(deck, corner, span, extra="", after=""):
    """DECK, a file under the root, made runnable outside signoff for SPAN simulated seconds.

    The corner header goes after the title; the top's include becomes the project's cells and the
    kit's standard cells; $ROOT and includes become absolute; the .tran stop becomes SPAN and the
    .control block keeps its set lines, runs, and prints the last time point and the run statistics. EXTRA lines
    (options, saves) go before the .tran line, AFTER lines (control commands) after the run.
    """
    path = ROOT / deck
    if not path.is_file():
        raise SpeedError(f"{deck}: no such deck")
    title, _, body = path.read_text().partition("\n")
    cells = [f".include {STDCELLS}"] + [f".include {ROOT}/cells/{c}.spice" for c in CELLS]
    if "sequencer_cosim" not in body:
        cells.insert(1, f".include {ROOT}/build/sequencer.spice")
    body, tops = re.subn(r"^\.include\s+\S*cells/sleep_timer\.spice\s*$", "\n".join(cells), body, flags=re.M)
    body = re.sub(r"^(\.include\s+)(?!/)(\S+)$", lambda m: m.group(1) + str((path.parent / m.group(2)).resolve()),
                  body, flags=re.M)
    body = body.replace("$ROOT", str(ROOT))
    body, trans = re.subn(r"^\.tran\s+(\S+)\s+\S+(.*)$", lambda m: f"{extra}\n.tran {m.group(1)} {span}{m.group(2)}",
                          body, flags=re.M)
    def control(block):
        sets = "".join(l + "\n" for l in block.group(0).splitlines() if l.split()[:1] == ["set"])
        return f".control\n{sets}run\nlet t_end = time[length(time) - 1]\nprint t_end\nrusage all\n{after}\n.endc"
    body, controls = re.subn(r"^\.control\b.*?^\.endc\s*$", control, body, flags=re.M | re.S)
    if (tops, trans, controls) != (1, 1, 1):
        raise SpeedError(f"{deck}: needs one top include, one .tran line and one .control block")
    return f"{title}\n{corner_header(corner)}{body}"


def run(text, folder, name="run"):
    """Runs TEXT in FOLDER in batch; returns (CPU seconds of the child, log, exit code)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit(folder / "init")))
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                                 stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    log = (folder / f"{name}.log").read_text(errors="replace")
    return usage.ru_utime + usage.ru_stime, log, os.waitstatus_to_exitcode(status)


def statistics(log, span, code=0):
    """Figures of one run's log; raises SpeedError unless ngspice ended well, the transient reached
    SPAN and the run statistics (rusage all) are all there and numbers."""
    if code != 0:
        raise SpeedError(f"ngspice exited with {code}")
    if "timestep too small" in log.lower():
        raise SpeedError("the transient stopped: 'timestep too small'")
    ends = END.findall(log)
    if not ends:
        raise SpeedError("the log holds no end time: the run did not finish")
    end = float(ends[-1])
    if end < span * (1 - 1e-6):
        raise SpeedError(f"the transient ended at {end:g} s, before {span:g} s")
    found = {"t_end": end}
    for key, label in STATS.items():
        m = re.search(rf"^\s*{label}\s*=\s*(\S+)\s*$", log, re.M)
        try:
            found[key] = float(m.group(1))
        except (AttributeError, ValueError):
            raise SpeedError(f"the log holds no number for '{label}'") from None
    return found


def rate(cpu_s, span_s, goal):
    """CPU seconds per simulated second, its goal and its ratio to the landed deck."""
    if not (cpu_s > 0 and span_s > 0):
        raise SpeedError(f"CPU time {cpu_s!r} s over {span_s!r} s simulated is no rate")
    s_per_s = cpu_s / span_s
    return dict(cpu_s=cpu_s, s_per_s=s_per_s, goal=goal, speedup=LANDED_S_PER_S / s_per_s)


def measure(name, corner, span=SPAN_S, folder=None, extra="", after=""):
    deck, goal = DECKS[name]
    folder = folder or ROOT / "build" / "speed" / f"{name}_{corner}"
    cpu, log, code = run(deck_text(deck, corner, span, extra, after), folder)
    found = statistics(log, span, code)
    found.update(rate(cpu, span, goal))
    return found


def line(name, corner, found):
    return (f"{name} {corner}: {found['t_end']:.3g} s simulated in {found['cpu_s']:.1f} CPU-s: "
            f"{found['s_per_s']:.0f} CPU-s per simulated s, {found['speedup']:.1f}x faster than the landed "
            f"{LANDED_S_PER_S:.0f}; {found['accepted']:.0f} accepted and {found['rejected']:.0f} "
            f"rejected points, {found['iterations']:.0f} iterations")


def verdict(name, runs):
    """The line of the slowest corner of one deck, against its goal."""
    if not runs:
        raise SpeedError(f"{name}: no corner ran")
    corner, found = max(runs.items(), key=lambda item: item[1]["s_per_s"])
    met = "met" if found["s_per_s"] <= found["goal"] else "missed"
    return (f"{name}: slowest corner {corner}, {found['s_per_s']:.0f} CPU-s per simulated s "
            f"(goal {found['goal']:.0f}: {met}), {found['speedup']:.1f}x faster than the landed {LANDED_S_PER_S:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="*", default=list(DECKS), help=f"any of {', '.join(DECKS)}")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run (repeatable); default: all three, the slowest is judged")
    parser.add_argument("--span", type=float, default=SPAN_S, help="simulated seconds")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once (one ngspice thread each)")
    args = parser.parse_args(argv)
    for name in args.decks:
        if name not in DECKS:
            parser.error(f"unknown deck {name!r}")
    corners = args.corner or sorted(CORNERS)
    jobs = [(name, corner) for name in args.decks for corner in corners]

    def one(job):
        try:
            return job, measure(*job, span=args.span)
        except SpeedError as exc:
            return job, exc

    runs, failed = {name: {} for name in args.decks}, {name: [] for name in args.decks}
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        for (name, corner), found in pool.map(one, jobs):
            if isinstance(found, SpeedError):
                print(f"{name} {corner}: FAILED: {found}", flush=True)
                failed[name].append(corner)
            else:
                print(line(name, corner, found), flush=True)
                runs[name][corner] = found
    status = 0
    for name in args.decks:
        if failed[name]:
            # a corner that did not run may be the slowest: the deck is not judged
            print(f"{name}: FAILED, not judged: {', '.join(failed[name])} did not run to the end")
            status = 1
            continue
        print(verdict(name, runs[name]))
        if max(f["s_per_s"] for f in runs[name].values()) > DECKS[name][1]:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
