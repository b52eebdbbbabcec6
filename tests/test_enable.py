import pytest

from model import enable
from model.macro import MacroError


def test_known_answer():
    # third edge at 0.7 s after a release at 0.3 s: EN falls 1 ms ahead of it
    assert enable.drop_time(0.7, 0.3) == pytest.approx(0.699)
    assert enable.drop_time(0.7, 0.3, early_s=0.01) == pytest.approx(0.69)


def test_an_edge_at_or_before_the_release_fails():
    with pytest.raises(MacroError):
        enable.drop_time(0.3, 0.7)
    with pytest.raises(MacroError):
        enable.drop_time(0.3005, 0.3)


@pytest.mark.parametrize("edge, release", [(None, 0.3), (0.7, None), ("0.7", 0.3), (True, 0.3)])
def test_missing_or_garbled_edges_fail(edge, release):
    with pytest.raises(MacroError):
        enable.drop_time(edge, release)
