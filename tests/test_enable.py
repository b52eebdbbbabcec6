import pytest

from model import enable
from model.macro import MacroError


def test_known_answer():
    # edges at 0.5 and 0.6 s: the next is due at 0.7 s, EN falls 1 ms ahead of it
    assert enable.drop_time(0.5, 0.6) == pytest.approx(0.699)


def test_edges_in_the_wrong_order_fail():
    with pytest.raises(MacroError):
        enable.drop_time(0.6, 0.5)


@pytest.mark.parametrize("previous, last", [(None, 0.6), (0.5, None), ("0.5", 0.6)])
def test_missing_or_garbled_edges_fail(previous, last):
    with pytest.raises(MacroError):
        enable.drop_time(previous, last)
