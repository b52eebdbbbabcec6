import pytest

from model import supply


def test_known_answer():
    assert supply.change_pct(100.0, 101.5) == pytest.approx(1.5)


def test_sign_follows_the_period():
    assert supply.change_pct(101.0, 100.0) < 0 < supply.change_pct(100.0, 101.0)


@pytest.mark.parametrize("low, high", [(0.0, 100.0), (100.0, -1.0)])
def test_impossible_periods_fail(low, high):
    with pytest.raises(supply.MacroError):
        supply.change_pct(low, high)
