"""The bias loop bench's double injection, run on a loop of known gain."""

import cmath
import math
import re
from pathlib import Path

import pytest

from model import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "blocks" / "stab_bias.sp"
CASE = ROOT / "tests" / "cases" / "loop_gain_known.sp"

# the case's loop, tests/cases/loop_gain_known.sp
GM, ROUT, COUT, CLOAD, FPOLE = 1e-6, 10e6, 1e-12, 2e-12, 100.0


def exact_loop(f):
    s = 2j * math.pi * f
    return GM * ROUT / (1 + s * ROUT * (COUT + CLOAD)) / (1 + s / (2 * math.pi * FPOLE))


def exact_unity():
    low, high = 1.0, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(exact_loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(exact_loop(low)))


def injection(deck):
    """The probe's two elements and the control lines from the voltage run to pm_deg."""
    lines = deck.splitlines()
    probe = [line for line in lines if re.match(r"(vprobe|iinj)\s", line)]
    start = next((i for i, line in enumerate(lines) if line.startswith("alter vprobe ac = 1")), None)
    stop = next((i for i, line in enumerate(lines) if line.startswith("let pm_deg")), None)
    if len(probe) != 2 or start is None or stop is None or stop < start:
        raise ValueError("no double injection (vprobe, iinj, 'alter vprobe ac = 1' to 'let pm_deg') in the deck")
    return probe, lines[start:stop + 1]


def run_case(folder, analysis):
    probe, commands = analysis
    deck = "\n".join([CASE.read_text(), *probe, ".control", *commands,
                      "let loop_re = real(loop)", "let loop_im = imag(loop)",
                      "wrdata loop.txt loop_re loop_im", "print pm_deg f_unity", ".endc", ".end", ""])
    log = ngspice.run(deck, folder)
    rows = [line.split() for line in (Path(folder) / "loop.txt").read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise ValueError("loop.txt: not four columns a row")
    points = [(float(row[0]), complex(float(row[1]), float(row[3]))) for row in rows]
    return points, ngspice.figures(log)


def worst_error(points):
    return max(abs(loop - exact_loop(f)) / abs(exact_loop(f)) for f, loop in points)


def test_bench_gives_the_known_loop_gain(tmp_path):
    points, found = run_case(tmp_path, injection(BENCH.read_text()))
    assert len(points) > 200 and points[0][0] == pytest.approx(1e-3)
    assert worst_error(points) < 1e-6
    f_unity, margin = exact_unity()
    assert found["f_unity"] == pytest.approx(f_unity, rel=0.01)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)


def test_current_ratio_with_its_sign_swapped_misses(tmp_path):
    # the bench's Ti with its sign swapped reads about 100 degrees against the exact 85.4
    probe, commands = injection(BENCH.read_text())
    swapped = [re.sub(r"^let ti = (-?)", lambda m: "let ti = " + ("" if m.group(1) else "-"), line)
               for line in commands]
    assert swapped != commands
    points, found = run_case(tmp_path, (probe, swapped))
    assert worst_error(points) > 1e-2
    assert abs(found["pm_deg"] - exact_unity()[1]) > 5


def test_deck_without_the_injection_fails():
    with pytest.raises(ValueError):
        injection(CASE.read_text())
    garbled = BENCH.read_text().replace("let pm_deg", "let margin")
    with pytest.raises(ValueError):
        injection(garbled)
