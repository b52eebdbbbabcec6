import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import speed  # noqa: E402

LOG = """\
t_end = 3.0000000000e-01
Total analysis time (seconds) = 58.1
Transient iterations = 27212
Accepted timepoints = 6818
Rejected timepoints = 2360
Transient load time = 47.8264
"""


def test_a_finished_run_gives_its_figures():
    found = speed.statistics(LOG, 0.3)
    assert found == {"t_end": 0.3, "iterations": 27212, "accepted": 6818, "rejected": 2360,
                     "load_s": 47.8264}


def test_the_rate_is_cpu_seconds_over_simulated_seconds():
    # known answer: 30 CPU-s over 0.3 s is 100 s/s, 34.4 times faster than 3440 s/s; a rate taken
    # over twice the span, or CPU time counted twice, is off by a factor of 2 and fails here
    found = speed.rate(30.0, 0.3, 100.0)
    assert found["s_per_s"] == pytest.approx(100.0, rel=1e-9)
    assert found["speedup"] == pytest.approx(34.4, rel=1e-9)
    assert speed.rate(15.0, 0.3, 100.0)["s_per_s"] == pytest.approx(50.0, rel=1e-9)


def test_measure_takes_the_childs_cpu_time_over_the_span(monkeypatch):
    monkeypatch.setattr(speed, "deck_text", lambda *args, **kwargs: "deck")
    monkeypatch.setattr(speed, "run", lambda text, folder: (60.0, LOG, 0))
    found = speed.measure("cosim", "tt", span=0.3, folder="unused")
    assert found["s_per_s"] == pytest.approx(200.0, rel=1e-9)
    assert found["goal"] == 100.0 and found["accepted"] == 6818


def runs_of(rates, goal=100.0):
    return {c: dict(speed.rate(s * 0.3, 0.3, goal), t_end=0.3) for c, s in rates}


@pytest.mark.parametrize("order", [
    (("tt", 80.0), ("slow_cold", 120.0), ("fast_hot", 90.0)),
    (("fast_hot", 90.0), ("slow_cold", 120.0), ("tt", 80.0)),
    (("slow_cold", 120.0), ("fast_hot", 90.0), ("tt", 80.0)),
])
def test_the_verdict_takes_the_slowest_corner_in_any_order(order):
    text = speed.verdict("cosim", runs_of(order))
    assert "slowest corner slow_cold, 120 CPU-s per simulated s (goal 100: missed)" in text
    assert "28.7x faster than the landed 3440" in text


@pytest.mark.parametrize("order", [(("tt", 95.0), ("fast_hot", 40.0)), (("fast_hot", 40.0), ("tt", 95.0))])
def test_a_met_goal_names_the_slowest_corner(order):
    text = speed.verdict("whole", runs_of(order, goal=500.0))
    assert "slowest corner tt, 95 CPU-s per simulated s (goal 500: met)" in text


def test_no_corner_is_no_verdict():
    with pytest.raises(speed.SpeedError, match="no corner ran"):
        speed.verdict("cosim", {})


def test_a_stopped_transient_fails():
    with pytest.raises(speed.SpeedError, match="timestep too small"):
        speed.statistics("doAnalyses: TRAN:  Timestep too small; time = 0.00085\n" + LOG, 0.3)


def test_a_short_missing_or_garbled_log_fails():
    with pytest.raises(speed.SpeedError, match="before 0.3 s"):
        speed.statistics(LOG.replace("3.0000000000e-01", "2.1e-03"), 0.3)
    with pytest.raises(speed.SpeedError, match="no end time"):
        speed.statistics("t_end = \nrun simulation(s) aborted\n", 0.3)
    with pytest.raises(speed.SpeedError, match="no end time"):
        speed.statistics("", 0.3)
    with pytest.raises(speed.SpeedError, match="exited"):
        speed.statistics(LOG, 0.3, code=-6)
    with pytest.raises(speed.SpeedError, match="Accepted timepoints"):
        speed.statistics(LOG.replace("Accepted timepoints = 6818\n", ""), 0.3)
    with pytest.raises(speed.SpeedError, match="Transient iterations"):
        speed.statistics(LOG.replace("27212", "27212x"), 0.3)
    with pytest.raises(speed.SpeedError, match="no rate"):
        speed.rate(0.0, 0.3, 100.0)


def test_a_failed_corner_fails_the_run_and_is_not_judged(monkeypatch, capsys):
    def measure(name, corner, span):
        if corner == "slow_cold":
            raise speed.SpeedError("the transient stopped: 'timestep too small'")
        return dict(speed.statistics(LOG, span), **speed.rate(3.0, span, speed.DECKS[name][1]))
    monkeypatch.setattr(speed, "measure", measure)
    assert speed.main(["cosim", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "cosim slow_cold: FAILED" in out and "not judged: slow_cold" in out
    assert "slowest corner" not in out


def test_main_passes_only_when_every_slowest_corner_meets_its_goal(monkeypatch, capsys):
    rates = {("cosim", "tt"): 60.0, ("cosim", "slow_cold"): 90.0, ("cosim", "fast_hot"): 70.0,
             ("whole", "tt"): 300.0, ("whole", "slow_cold"): 510.0, ("whole", "fast_hot"): 400.0}
    monkeypatch.setattr(speed, "measure", lambda name, corner, span: dict(
        speed.statistics(LOG, span), **speed.rate(rates[name, corner] * span, span, speed.DECKS[name][1])))
    assert speed.main(["--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "cosim: slowest corner slow_cold, 90 CPU-s per simulated s (goal 100: met)" in out
    assert "whole: slowest corner slow_cold, 510 CPU-s per simulated s (goal 500: missed)" in out
    rates["whole", "slow_cold"] = 450.0
    assert speed.main(["--jobs", "1"]) == 0


def test_the_deck_runs_the_span_from_power_up_at_the_corner():
    text = speed.deck_text("benches/cosim/macro.sp", "slow_cold", 0.3)
    assert text.splitlines()[1] == "* slow_cold"
    assert ".param vdd=1.0" in text and "mos_ss" in text
    assert ".tran 10u 0.3 0 " in text
    assert f'sim_args=["{speed.ROOT}/build/cosim/sequencer.vvp"]' in text
    assert f".include {speed.ROOT}/cells/hold_core.spice" in text
    assert "build/sequencer.spice" not in text      # the logic is co-simulated
    assert "rusage all" in text and "meas tran" not in text
    whole = speed.deck_text("benches/whole.sp", "tt", 0.3)
    assert f".include {speed.ROOT}/build/sequencer.spice" in whole
    assert ".tran 10u 0.3 0 " in whole


def test_a_missing_or_garbled_deck_fails(tmp_path, monkeypatch):
    with pytest.raises(speed.SpeedError, match="no such deck"):
        speed.deck_text("benches/none.sp", "tt", 0.3)
    monkeypatch.setattr(speed, "ROOT", tmp_path)
    (tmp_path / "bad.sp").write_text("title\n.include ../cells/sleep_timer.spice\n.end\n")
    with pytest.raises(speed.SpeedError, match="one .tran line"):
        speed.deck_text("bad.sp", "tt", 0.3)
