import pytest

from model import macro


def test_trim_pins_follow_the_code():
    deck = macro.macro_deck(5, "", "", "top.spice")
    high = [l.split()[0] for l in deck.splitlines() if l.startswith("vtrim") and "{vdd}" in l]
    assert high == ["vtrim0", "vtrim2"]


def test_code_outside_range_fails():
    with pytest.raises(macro.MacroError):
        macro.macro_deck(32, "", "", "top.spice")
    with pytest.raises(macro.MacroError):
        macro.macro_deck(-1, "", "", "top.spice")


def test_a_step_at_another_condition_replaces_temperature_and_supply():
    header = ".lib x mos_tt\n.temp 70\n.param vdd=1.32\n"
    deck = macro.macro_deck(16, header, "", "top.spice", temp=27, vdd=1.2)
    assert ".temp 70" not in deck and ".param vdd=1.32" not in deck
    assert ".temp 27" in deck and ".param vdd=1.2" in deck


def test_the_run_keeps_the_corner_otherwise():
    header = ".lib x mos_ff\n.temp 70\n.param vdd=1.32\n"
    deck = macro.macro_deck(16, header, "", "top.spice")
    assert ".temp 70" in deck and ".param vdd=1.32" in deck
