"""The model bench: block runs at the run's corner, then the model's figures from them."""

import argparse
import os
import sys
from pathlib import Path

from benches.drivers import ngspice
from benches.drivers.blocks import BlockError, corner_inputs, header_temp, run_block
from model import timer

MID_CODE = 16
STEP_MV = 1.0              # bn2 step of the sensitivity run
REFRESH_PERIODS = 10       # a refresh from its request: synchronise, P0, P1 x5, P2, P3, P4a
REFRESH_INTERVAL_S = 120.0
DRIFT_TEMP_C = 70         # the specification's temperature of the drift rows
VDDL_RATIO = 0.44          # VDDL / VDD, as the co-simulated decks take it
# recorded figures, not rerun here: the 30-sample mismatch runs cost more than this bench's budget
COMPARATOR_OFFSET_3SIGMA_MV = {"hi": 1.97, "lo": 2.04}   # comp_hi, comp_lo in the CI run of commit 33a5cb4, tt
HOLD_POWER_NW = 5.53       # whole at tt in the CI run of commit 33a5cb4 (extracted hold core)
LEAK_NOTE = ("note: cap_cmim has no leakage model in the kit; the droop holds no leak through Chold's "
             "dielectric")


def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def period_parameters(folder, header, netlist, vdd):
    """C1, dV, Iosc and tc at mid code: the bias loop's reference, the held mirror, the oscillator."""
    bias = run_block("bias_code.sp", folder, header, netlist, {"code": MID_CODE}, name="bias_code16",
                     required=("live_na", "supply_na"))
    mirror = run_block("hold_mirror.sp", folder, header, netlist, {"iref": f"{bias['live_na']:.6g}n"},
                       name="hold_mirror", required=("ratio_held",))
    stepped = run_block("hold_mirror.sp", folder, header, netlist,
                        {"iref": f"{bias['live_na']:.6g}n", "dbn2": f"{STEP_MV:g}m"},
                        name="hold_mirror_step", required=("ratio_held", "bn2_minus_bn_uv"))
    iheld_pa = timer.held_current_pa(bias["live_na"], mirror["ratio_held"])
    # three edges of a period near 2 C1 dV / Iosc, with margin
    guess_ms = timer.period_ms(13.0, 0.5 * vdd, iheld_pa, 0.25)
    osc = run_block("oscillator_period.sp", folder, header, netlist,
                    {"iosc": f"{iheld_pa:.6g}p", "tstop": f"{3.6 * guess_ms:.4g}m", "vddl": f"{VDDL_RATIO * vdd:.4g}"},
                    name="oscillator_period", required=("period_ms", "isink_pa", "ceff_pf"))
    dv_v = 0.5 * vdd        # the taps of the ideal ladder, t6 - t2
    tc_ms = timer.crossing_delay_ms(osc["period_ms"], osc["ceff_pf"], dv_v, osc["isink_pa"])
    return dict(bias=bias, mirror=mirror, stepped=stepped, osc=osc, c1_pf=osc["ceff_pf"], dv_v=dv_v,
                iosc_pa=osc["isink_pa"], iheld_pa=iheld_pa, tc_ms=tc_ms)


def droop(folder, header, netlist):
    """bn2's droop over 120 and 240 s, the guard's offset forced both ways, and the known cases."""
    forced = run_block("hold_droop.sp", folder, header, netlist, {"case": 0}, name="hold_droop0", drop_temp=True,
                       required=("drift_120s_pos_mv", "drift_120s_neg_mv", "drift_240s_pos_mv",
                                 "drift_240s_neg_mv", "cbn2_pf"))
    quiet = run_block("hold_droop.sp", folder, header, netlist, {"case": 1}, name="hold_droop1", drop_temp=True,
                      required=("drift_240s_mv",))
    leak = run_block("hold_droop.sp", folder, header, netlist, {"case": 2}, name="hold_droop2", drop_temp=True,
                     required=("drift_240s_mv", "leak_expected_mv", "leak_error_pct"))
    return forced, quiet, leak


def known_cases(quiet, leak):
    """Failures of the droop's known cases: no leak under 0.1 mV, the resistor's leak within 10%."""
    failures = []
    if not abs(quiet["drift_240s_mv"]) < 0.1:
        failures.append(f"no-leak case drifts {quiet['drift_240s_mv']:.4g} mV in 240 s (limit 0.1 mV)")
    if not abs(leak["leak_error_pct"]) < 10:
        failures.append(f"leak case reads {leak['drift_240s_mv']:.4g} mV against {leak['leak_expected_mv']:.4g} mV")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.drivers.model_bench")
    parser.add_argument("--corner", help="outside signoff: the corner to run at")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--no-droop", action="store_true", help="period and power only (a quick look)")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    header, netlist = corner_inputs(args.corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", ngspice.CORNERS[args.corner or ngspice.environment_corner()]["vdd"]))

    # PERIOD
    p = period_parameters(folder, header, netlist, vdd)
    period = timer.period_ms(p["c1_pf"], p["dv_v"], p["iosc_pa"], p["tc_ms"])
    show("c1_pf", p["c1_pf"])
    show("dv_v", p["dv_v"])
    show("iosc_pa", p["iosc_pa"])
    show("iref_mid_na", p["bias"]["live_na"])
    show("ratio_held", p["mirror"]["ratio_held"])
    show("tc_ms", p["tc_ms"])
    show("oscillator_period_ms", p["osc"]["period_ms"])
    show("period_ms", period)

    # SENSITIVITY TO BN2
    sensitivity = timer.period_per_mv_pct(p["mirror"]["ratio_held"], p["stepped"]["ratio_held"], STEP_MV)
    show("period_per_mv_pct", sensitivity)

    # COMPARATOR OFFSET
    offsets_us = {side: timer.offset_period_us(mv, p["dv_v"], period)
                  for side, mv in COMPARATOR_OFFSET_3SIGMA_MV.items()}
    show("offset_hi_period_us", offsets_us["hi"])
    show("offset_lo_period_us", offsets_us["lo"])
    show("offset_period_pct", timer.root_sum_square(*offsets_us.values()) / (period * 1e3) * 100)
    print("note: comparator offsets 1.97 / 2.04 mV at 3 sigma are the CI figures of comp_hi and comp_lo "
          "(30 samples at tt), not rerun in this bench", flush=True)

    # AVERAGE POWER
    energy = timer.refresh_energy_nj(p["bias"]["supply_na"], vdd, REFRESH_PERIODS, period)
    show("refresh_energy_nj", energy)
    show("avg_power_nw", timer.average_power_nw(HOLD_POWER_NW, energy, REFRESH_INTERVAL_S))
    print(f"note: hold power {HOLD_POWER_NW} nW is whole at tt in CI; the refresh draws the supply current "
          "of divider, bias loop and hold core in P1 (bias_code.sp at code 16) for ten periods", flush=True)

    if args.no_droop:
        return 0
    # the drift rows are the specification's at 70 C; at another temperature this bench gives the
    # period and the power alone (the droop deck at abstol 1e-18 also aborts at 27 C and 0 C)
    if header_temp(header) != DRIFT_TEMP_C:
        print(f"note: drift not computed at {header_temp(header):g} C: the specification states it at "
              f"{DRIFT_TEMP_C} C", flush=True)
        return 0

    # DRIFT
    forced, quiet, leak = droop(folder, header, netlist)
    show("cbn2_pf", forced["cbn2_pf"])
    show("known_no_leak_240s_mv", quiet["drift_240s_mv"])
    show("known_leak_error_pct", leak["leak_error_pct"])
    failures = known_cases(quiet, leak)
    for hold_s in (120, 240):
        droop_mv = timer.worse(forced[f"drift_{hold_s}s_pos_mv"], forced[f"drift_{hold_s}s_neg_mv"])
        show(f"droop_{hold_s}s_mv", droop_mv)
        show(f"drift_{hold_s}s_pct", timer.drift_pct(droop_mv, sensitivity))
    print(LEAK_NOTE, flush=True)
    print("note: the guard's 3-sigma offset of 0.72 mV is hold_droop.sp's, from 30 seeds of hold_offset.sp "
          "at tt; it is not rerun in this bench", flush=True)
    if failures:
        for failure in failures:
            print(f"known case failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, timer.ModelError, ngspice.SpiceError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
