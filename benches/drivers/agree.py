"""The model's period at mid code against one whole-macro run at the same corner."""

import argparse
import os
import sys
from pathlib import Path

from benches.drivers import ngspice
from benches.drivers.blocks import BlockError, corner_inputs
from benches.drivers.macro import Macro, MacroError
from benches.drivers.model_bench import MID_CODE, period_parameters
from model import timer


def error_pct(model_ms, macro_ms):
    """The model's period error against the transistors, in %."""
    return (timer._positive("model_ms", model_ms) / timer._positive("macro_ms", macro_ms) - 1) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.drivers.agree")
    parser.add_argument("--corner", help="outside signoff: the corner to run at")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/agree"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    corner = args.corner or ngspice.environment_corner()
    header, netlist = corner_inputs(corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[corner]["vdd"]))

    # MODEL: its equation on block runs at mid code
    p = period_parameters(folder / "blocks", header, netlist, vdd)
    model_ms = timer.period_ms(p["c1_pf"], p["dv_v"], p["iosc_pa"], p["tc_ms"])
    print(f"model_period_ms = {model_ms:.5g}", flush=True)

    # TRANSISTORS: the first hold period of the whole macro, sequencer co-simulated
    macro_ms = Macro(folder / "macro", corner).period(MID_CODE)
    print(f"macro_period_ms = {macro_ms:.5g}", flush=True)
    print(f"period_error_pct = {error_pct(model_ms, macro_ms):.4f}")
    print("note: the macro's period is a whole-macro run with the sequencer co-simulated", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, MacroError, timer.ModelError, ngspice.SpiceError) as exc:
        print(f"agree failed: {exc}", file=sys.stderr)
        sys.exit(1)
