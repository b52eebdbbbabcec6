"""EN released after power-up, and dropped and raised again close to a clock edge.

One transient at mid code: the supply ramps with EN low; EN rises RELEASE_S later; in the first
programming EN falls EARLY_S before the next rising clock edge and rises again OFF_S later. Each
release must lead to a complete programming: READY rises, and the first hold period is printed.
"""

import argparse
import os
import sys

from model import ngspice
from model.macro import EDGE_HOLD, Macro, MacroError

MID_CODE = 16
RELEASE_S = 0.3      # EN low from power-up
DROP_AFTER_EDGE = 3  # EN is dropped in P1, before the edge that follows this one
EARLY_S = 1e-3       # how far ahead of the predicted clock edge EN falls
OFF_S = 0.1


def drop_time(previous_s, last_s, early_s=EARLY_S):
    """When to drop EN: EARLY_S before the edge that follows two edges at PREVIOUS_S and LAST_S."""
    for value in (previous_s, last_s):
        if value is None or not isinstance(value, (int, float)):
            raise MacroError(f"clock edge not measured: {value!r}")
    period = last_s - previous_s
    if period <= 2 * early_s:
        raise MacroError(f"clock edges out of order or too close: {previous_s}, {last_s}")
    return last_s + period - early_s


def ready_after(run, start_s):
    """Seconds from START_S until READY rises, running on as needed."""
    level = run.vdd / 2
    while True:
        rise = run.session.measure(f"tready when v(READY)={level:.6g} rise=1 td={start_s:.6g}")
        if rise is not None:
            return rise - start_s
        run.advance(0.1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.enable")
    parser.add_argument("--corner", help="outside signoff: the corner to run at")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/enable"))
    args = parser.parse_args(argv)
    run = Macro(args.folder, args.corner).start(MID_CODE, enabled=False)
    try:
        run.advance(RELEASE_S)
        run.set_enable(True)
        first = ready_after(run, RELEASE_S)
        # the second release: EN low in P1 just ahead of a clock edge
        while run.edge(DROP_AFTER_EDGE, RELEASE_S) is None:
            run.advance(0.05)
        drop = drop_time(run.edge(DROP_AFTER_EDGE - 1, RELEASE_S), run.edge(DROP_AFTER_EDGE, RELEASE_S))
        if drop <= run.time:
            raise MacroError(f"the run passed the drop time {drop:.4f} s before EN could fall")
        run.advance(drop - run.time)
        run.set_enable(False)
        run.advance(OFF_S)
        release = run.time
        run.set_enable(True)
        second = ready_after(run, release)
        period = run.period_at(EDGE_HOLD, after=release)
    finally:
        run.session.close()
    print(f"ready_after_release_s = {first:.4f}")
    print(f"ready_after_edge_release_s = {second:.4f}")
    print(f"period_ms = {period:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MacroError, ngspice.SpiceError) as exc:
        print(f"enable run failed: {exc}", file=sys.stderr)
        sys.exit(1)
