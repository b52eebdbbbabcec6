"""EN released after power-up, and dropped and raised again just ahead of a clock edge.

The supply ramps with EN low, and EN rises RELEASE_S later: the oscillator must start. A first
run finds the first three clock edges after that release. A second run, identical up to then, drops
EN EARLY_S ahead of the third edge, the one that steps P1 on, and raises it OFF_S later: the
programming must start again and complete, READY rise, and the first hold period after the last
release is printed. EN's changes are placed before each run starts (model.macro.enable_source).
"""

import argparse
import os
import sys

from model import ngspice
from model.macro import EDGE_HOLD, Macro, MacroError

MID_CODE = 16
RELEASE_S = 0.3
EARLY_S = 1e-3
OFF_S = 0.1


def drop_time(edge_s, after_s, early_s=EARLY_S):
    """When to drop EN: EARLY_S before the clock edge at EDGE_S, which must come EARLY_S or more
    after AFTER_S (the release)."""
    for value in (edge_s, after_s):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MacroError(f"clock edge or release not measured: {value!r}")
    if edge_s - early_s <= after_s:
        raise MacroError(f"clock edge at {edge_s} s too close to or before the release at {after_s} s")
    return edge_s - early_s


def ready_after(run, start_s):
    """Seconds from START_S until READY rises, running on as needed."""
    level = run.vdd / 2
    while True:
        rise = run.session.measure(f"tready when v(READY)={level:.6g} rise=1 td={start_s:.6g}")
        if rise is not None:
            return rise - start_s
        run.advance(0.1)


def first_edges(macro):
    """The first three clock edges after the release, from a run with EN raised once. The run
    that drops EN is the same up to the drop, so its third edge comes at the same time: the
    period before it is not predicted from the first two (at slow_cold the second period came
    more than 1 ms short of the first)."""
    run = macro.start(MID_CODE, enable=[RELEASE_S])
    try:
        run.advance(RELEASE_S)
        while run.edge(3, RELEASE_S) is None:
            run.advance(0.05)
        return tuple(run.edge(count, RELEASE_S) for count in (1, 2, 3))
    finally:
        run.session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.enable")
    parser.add_argument("--corner", help="outside signoff: the corner to run at")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/enable"))
    args = parser.parse_args(argv)
    macro = Macro(args.folder, args.corner)
    edges = first_edges(macro)
    drop = drop_time(edges[2], RELEASE_S)
    release = drop + OFF_S
    run = macro.start(MID_CODE, enable=[RELEASE_S, drop, release])
    try:
        run.advance(release)
        if run.edge(3, RELEASE_S) is not None and run.edge(3, RELEASE_S) < drop:
            raise MacroError("the third edge after the release came before EN fell")
        second = ready_after(run, release)
        period = run.period_at(EDGE_HOLD, after=release)
    finally:
        run.session.close()
    print(f"first_edge_after_release_s = {edges[0] - RELEASE_S:.4f}")
    print(f"ready_after_edge_release_s = {second:.4f}")
    print(f"period_ms = {period:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MacroError, ngspice.SpiceError) as exc:
        print(f"enable run failed: {exc}", file=sys.stderr)
        sys.exit(1)
