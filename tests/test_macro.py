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


def test_the_supply_step_reaches_vdd_through_a_filter():
    # an ideal step of VDD between two time points stopped the run at fast_hot: the source that a
    # session changes must reach VDD through R and C, with the time constant SUPPLY_TAU_S
    deck = macro.macro_deck(16, "", "", "top.spice").splitlines()
    parts = {l.split()[0]: l.split() for l in deck if l.split() and l.split()[0] in ("vstep", "rstep", "cstep", "estep")}
    assert parts["vstep"][1:3] == ["stepc", "0"]
    assert parts["estep"][1:5] == ["vs2", "0", "stepf", "0"]
    tau = float(parts["rstep"][3].replace("k", "e3")) * float(parts["cstep"][3])
    assert tau == pytest.approx(macro.SUPPLY_TAU_S)


def test_charge_tolerance_sees_a_comparator_node():
    # a few fF moving 0.1 V: chgtol 1e-15 let a maxstep step across a comparator trip
    options = [l for l in macro.macro_deck(16, "", "", "top.spice").splitlines() if l.startswith(".options")]
    assert len(options) == 1 and "chgtol=1e-16" in options[0].split()


def test_pins_changed_between_steps_reach_the_macro_through_filters():
    deck = macro.macro_deck(16, "", "", "top.spice")
    for bit in range(5):
        assert f"etf{bit} trim{bit}_s 0 trim{bit}_f 0 1" in deck
        assert f"rtrim{bit} trim{bit}_s TRIM{bit} 10k" in deck
    assert "erf rs 0 rf 0 1" in deck and "rref rs REFRESH 10k" in deck
    # 10 us: 1 kOhm and 10 nF
    assert f"crf rf 0 {macro.PIN_TAU_S / 1e3:.6g}" in deck and macro.PIN_TAU_S == 10e-6
