"""Supply change: programmed and measured at 1.0 V, VDD stepped to 1.32 V, refreshed, measured."""

import argparse
import os
import sys

from model import ngspice
from model.macro import EDGE_HOLD, EDGE_REFRESH, EDGE_WAKE, Macro, MacroError

LOW_V = 1.0
HIGH_V = 1.32
MID_CODE = 16
SETTLE_S = 0.01      # from the supply step to the refresh request


def change_pct(low_ms, high_ms):
    if low_ms <= 0 or high_ms <= 0:
        raise MacroError(f"periods must be positive: {low_ms}, {high_ms}")
    return (high_ms - low_ms) / low_ms * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.supply")
    parser.add_argument("--corner", help="outside signoff: the corner to run at")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/supply"))
    args = parser.parse_args(argv)
    run = Macro(args.folder, args.corner).start(MID_CODE, vdd=LOW_V)
    try:
        low = run.period_at(EDGE_HOLD)
        run.step_supply(HIGH_V - LOW_V)
        run.advance(SETTLE_S)
        request = run.refresh()
        high = run.period_at(EDGE_REFRESH, after=request)
        # the hold node around the refresh: before P0 (EDGE_WAKE) and after P4a (EDGE_REFRESH)
        wake = run.edge(EDGE_WAKE, request)
        hold = run.edge(EDGE_REFRESH, request)
        before = run.value("xdut.xhold.bn2", wake)
        after = run.value("xdut.xhold.bn2", hold)
        live = run.value("xdut.bn", run.edge(EDGE_REFRESH - 1, request))
    finally:
        run.session.close()
    if None in (before, after, live):
        raise MacroError("the hold node was not read around the refresh")
    print(f"low_ms = {low:.4f}")
    print(f"high_ms = {high:.4f}")
    print(f"bn2_refresh_step_mv = {(after - before) * 1e3:.4f}")
    print(f"bn2_minus_bn_mv = {(after - live) * 1e3:.4f}")
    print(f"change_pct = {change_pct(low, high):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MacroError, ngspice.SpiceError) as exc:
        print(f"supply run failed: {exc}", file=sys.stderr)
        sys.exit(1)
