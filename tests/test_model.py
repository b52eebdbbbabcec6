import math

import pytest

from benches.drivers import blocks, ngspice
from benches.drivers.model_bench import known_cases
from model import timer


# PERIOD
def test_period_known_answer():
    # 2 x 13.5 pF x 0.6 V / 150 pA = 108 ms, plus two 0.25 ms crossings
    assert timer.period_ms(13.5, 0.6, 150.0, 0.25) == pytest.approx(108.5, rel=1e-9)


def test_period_halves_with_double_current():
    assert timer.period_ms(13.5, 0.6, 300.0, 0.0) == pytest.approx(54.0, rel=1e-9)


def test_crossing_delay_inverts_period():
    assert timer.crossing_delay_ms(108.5, 13.5, 0.6, 150.0) == pytest.approx(0.25, rel=1e-9)


def test_held_current():
    # 29.4 nA through 196 : 1
    assert timer.held_current_pa(29.4, 196.0) == pytest.approx(150.0, rel=1e-9)


@pytest.mark.parametrize("bad", [None, "1.0", float("nan"), float("inf"), True, 0.0, -1.0])
def test_period_rejects_garbled_input(bad):
    with pytest.raises(timer.ModelError):
        timer.period_ms(13.5, 0.6, bad, 0.25)


# DRIFT
def test_sensitivity_sign_and_size():
    # bn2 1 mV up: the held current rises 2.6%, the ratio falls, the period shortens
    sensitivity = timer.period_per_mv_pct(200.0, 200.0 / 1.026, 1.0)
    assert sensitivity == pytest.approx((1 / 1.026 - 1) * 100, rel=1e-9)
    assert sensitivity < 0


def test_drift_sign():
    # a droop (bn2 down) with a negative sensitivity lengthens the period
    assert timer.drift_pct(-2.0, -2.5) == pytest.approx(5.0)
    assert timer.drift_pct(2.0, -2.5) == pytest.approx(-5.0)


def test_worse_keeps_sign_both_orders():
    assert timer.worse(-7.6, 4.7) == -7.6
    assert timer.worse(4.7, -7.6) == -7.6
    assert timer.worse(7.6, -4.7) == 7.6


def test_zero_step_fails():
    with pytest.raises(timer.ModelError):
        timer.period_per_mv_pct(200.0, 199.0, 0.0)


# OFFSET, JITTER, POWER
def test_offset_period():
    # 2 mV on 0.6 V of a 100 ms period: 333.3 us
    assert timer.offset_period_us(2.0, 0.6, 100.0) == pytest.approx(333.333, rel=1e-5)


def test_jitter_of_two_crossings():
    assert timer.crossing_jitter_us(1e-4, 0.01) == pytest.approx(10.0)
    assert timer.period_jitter_us(3.0, 4.0) == pytest.approx(5.0)


def test_average_power():
    # 100 nA at 1.2 V for 10 periods of 100 ms: 120 nJ, 1 nW over 120 s
    energy = timer.refresh_energy_nj(100.0, 1.2, 10, 100.0)
    assert energy == pytest.approx(120.0)
    assert timer.average_power_nw(5.5, energy, 120.0) == pytest.approx(6.5)


# DRIVER INPUTS
def test_unparsed_line_gives_no_figure():
    found = ngspice.figures("period_ms = 101.3\nisink_pa = garbled\nceff_pf 13.2\n")
    assert found == {"period_ms": 101.3}
    with pytest.raises(blocks.BlockError):
        blocks.require(found, ("period_ms", "isink_pa", "ceff_pf"))


def test_missing_measure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.require({"fail": 1.0, "period_ms": 101.3}, ("period_ms",))


def test_known_cases():
    quiet = {"drift_240s_mv": -0.003}
    leak = {"drift_240s_mv": -0.239, "leak_expected_mv": -0.236, "leak_error_pct": 1.07}
    assert known_cases(quiet, leak) == []
    assert len(known_cases({"drift_240s_mv": 0.2}, leak)) == 1
    assert len(known_cases(quiet, dict(leak, leak_error_pct=-12.0))) == 1
    assert len(known_cases({"drift_240s_mv": math.nan}, leak)) == 1


def test_deck_needs_its_cells():
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("oscillator_period.sp", "* header", ".subckt ramp a b\n.ends\n")


def test_agreement_error_sign():
    from benches.drivers.agree import error_pct
    assert error_pct(102.0, 100.0) == pytest.approx(2.0)
    assert error_pct(100.0, 102.0) == pytest.approx(-1.96078, rel=1e-5)
    with pytest.raises(timer.ModelError):
        error_pct(100.0, None)


def test_extracted_core_stands_for_its_cells():
    netlist = "".join(f".subckt {name} a b\n.ends\n" for name in ("divider", "bias_loop", "hold_core"))
    deck = blocks.deck_text("bias_code.sp", "* header", netlist)
    assert "cells/hold_core.spice" not in deck and "* hold_mirror from the netlist" in deck
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("bias_code.sp", "* header", netlist.replace("hold_core", "other"))


def test_header_temp_reads_the_one_temp_line():
    assert blocks.header_temp(".lib x tt\n.temp 70\n.param vdd=1.2\n") == 70.0
    assert blocks.header_temp(".TEMP -5\n") == -5.0


def test_header_temp_missing_or_twice_fails():
    with pytest.raises(blocks.BlockError):
        blocks.header_temp(".lib x tt\n")
    with pytest.raises(blocks.BlockError):
        blocks.header_temp(".temp 27\n.temp 70\n")
