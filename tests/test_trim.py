import math

import pytest

from model import trim


def test_known_answer():
    # 102 ms at mid code, no delay: Tc = 101.02 ms, code 15 gives 100.04 ms
    assert trim.choose_code(102.0, tc_ms=0.0) == 15
    tc_period = 102.0 / trim.law(16)
    assert trim.period(tc_period, 15, tc_ms=0.0) == pytest.approx(100.04, abs=0.01)


def test_known_answer_with_the_delay():
    # 2 tc = 0.498 ms: Tc = 100.53 ms, exact code 14.97, code 15 gives 100.05 ms
    assert trim.TC_MS == pytest.approx(0.249)
    assert trim.choose_code(102.0) == 15
    tc_period = (102.0 - 0.498) / trim.law(16)
    assert trim.period(tc_period, 15) == pytest.approx(100.05, abs=0.01)


def test_long_and_short_periods_move_the_code_the_right_way():
    # a slow part needs a lower code, a fast part a higher one
    # 120 ms: Tc = 118.36, exact code 7.3; 85 ms: Tc = 83.69, exact code 25.3
    assert trim.choose_code(120.0) == 7
    assert trim.choose_code(85.0) == 25
    assert trim.choose_code(100.0) == 16


def test_codes_clamp_at_both_ends():
    assert trim.choose_code(60.0) == 31
    assert trim.choose_code(200.0) == 0


def test_delay_is_taken_out_of_the_law():
    # 80 ms at mid code: exact code 29.0 with no delay, 30.9 with 2 tc = 10 ms
    assert trim.choose_code(80.0, tc_ms=0.0) == 29
    assert trim.choose_code(80.0, tc_ms=5.0) == 31


@pytest.mark.parametrize("bad", [None, "102", float("nan"), float("inf"), -5.0, 0.0, True])
def test_garbled_measurement_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.choose_code(bad)


