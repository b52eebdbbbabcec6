"""One-shot trim: one period at mid code, one code from the trim law, one check.

The law is T(k) = Tc * (0.70 + 0.60 * k / 31) + 2 * tc, k = 0..31, mid code 16,
with tc the comparator and latch delay, which does not scale with R(k).
"""

import argparse
import math
import os
import sys
from pathlib import Path

from model import ngspice
from model.macro import EDGE_HOLD, EDGE_REFRESH, Macro, MacroError

CODES = 32
MID_CODE = 16
TARGET_MS = 100.0
TC_MS = 0.249        # comparator and latch delay per crossing: the whole period exceeds 2 C1 dV / Iosc by
                     # 0.498 ms (oscillator_period.sp, tt, schematic, comparator_lo's pair wells on VDD;
                     # docs/notes/oscillator.md)
TRIM_TEMP = 27
TRIM_VDD = 1.2


class TrimError(ValueError):
    pass


def law(code):
    """Period of code k relative to Tc."""
    return 0.70 + 0.60 * code / (CODES - 1)


def period(tc_period_ms, code, tc_ms=TC_MS):
    return tc_period_ms * law(code) + 2 * tc_ms


def choose_code(mid_period_ms, target_ms=TARGET_MS, tc_ms=TC_MS):
    """The code whose period is nearest the target, from one period at mid code."""
    if not isinstance(mid_period_ms, (int, float)) or isinstance(mid_period_ms, bool):
        raise TrimError(f"mid-code period is not a number: {mid_period_ms!r}")
    if not math.isfinite(mid_period_ms) or mid_period_ms <= 2 * tc_ms:
        raise TrimError(f"mid-code period out of range: {mid_period_ms!r} ms")
    tc_period = (mid_period_ms - 2 * tc_ms) / law(MID_CODE)
    exact = (CODES - 1) / 0.60 * ((target_ms - 2 * tc_ms) / tc_period - 0.70)
    return min(CODES - 1, max(0, int(math.floor(exact + 0.5))))


def trim(macro, verify=True):
    """The one-shot trim at 27 C, 1.2 V in one transient: mid-code period, code, and the
    period after the code is set and a refresh reprograms the hold node."""
    run = macro.start(MID_CODE, TRIM_TEMP, TRIM_VDD)
    try:
        mid = run.period_at(EDGE_HOLD)
        code = choose_code(mid)
        if not verify:
            return mid, code, None
        run.set_code(code)
        request = run.refresh()
        return mid, code, run.period_at(EDGE_REFRESH, after=request)
    finally:
        run.session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.trim")
    parser.add_argument("mode", choices=["bench", "trimmed"])
    parser.add_argument("--corner", help="outside signoff: the corner to run at")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    args = parser.parse_args(argv)
    macro = Macro(args.folder, args.corner)
    mid, code, trimmed = trim(macro, verify=args.mode == "bench")
    print(f"mid_period_ms = {mid:.4f}")
    print(f"code = {code}")
    if args.mode == "bench":
        print(f"trimmed_period_ms = {trimmed:.4f}")
        print(f"residual_pct = {(trimmed - TARGET_MS) / TARGET_MS * 100:.4f}")
        return 0
    # at the run's own supply and temperature, with the code found at 27 C
    final = macro.period(code)
    print(f"period_ms = {final:.4f}")
    print(f"error_pct = {(final - TARGET_MS) / TARGET_MS * 100:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, MacroError, ngspice.SpiceError) as exc:
        print(f"trim failed: {exc}", file=sys.stderr)
        sys.exit(1)
