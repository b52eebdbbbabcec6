import pytest

from model import macro


def test_enable_changes_become_breakpoints_of_a_pwl():
    assert macro.enable_source(None) == "dc 1"
    assert macro.enable_source([0.3, 0.5]) == "pwl(0 0 0.3 0 0.30001 1 0.5 1 0.50001 0)"


@pytest.mark.parametrize("changes", [[0.5, 0.3], [0.0], ["0.3"], [0.3, 0.300005]])
def test_enable_changes_out_of_order_or_garbled_fail(changes):
    with pytest.raises(macro.MacroError):
        macro.enable_source(changes)
