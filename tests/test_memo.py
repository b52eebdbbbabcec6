import json

import pytest

from model import memo, trim

DECK = "title\n* run at ss, 1 V, 0 C\n.lib x mos_ss\n.temp 27\n.param vdd=1.2\nr1 a 0 1k\n"


def test_the_key_ignores_comments_and_blank_lines():
    other = DECK.replace("* run at ss, 1 V, 0 C", "* run at ss, 1.32 V, 70 C") + "\n\n* note\n"
    assert memo.deck_key(DECK) == memo.deck_key(other)


@pytest.mark.parametrize("change", [(".temp 27", ".temp 70"), ("mos_ss", "mos_ff"), ("1k", "2k"),
                                    (".param vdd=1.2", ".param vdd=1.0")])
def test_the_key_follows_every_line_that_simulates(change):
    assert memo.deck_key(DECK) != memo.deck_key(DECK.replace(*change))


def test_the_key_follows_the_files_the_deck_reads(tmp_path):
    vvp = tmp_path / "seq.vvp"
    vvp.write_bytes(b"one")
    first = memo.deck_key(DECK, [vvp])
    vvp.write_bytes(b"two")
    assert memo.deck_key(DECK, [vvp]) != first


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(memo.MemoError):
        memo.deck_key(DECK, [tmp_path / "absent.vvp"])


def test_a_kept_figure_comes_back(tmp_path):
    store = memo.Memo(tmp_path)
    key = memo.deck_key(DECK)
    assert store.get(key, "mid_period_ms") is None
    with store.held(key):
        store.put(key, "mid_period_ms", 82.13)
    assert store.get(key, "mid_period_ms") == 82.13
    assert store.get(memo.deck_key(DECK.replace("1k", "2k")), "mid_period_ms") is None


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"mid_period_ms": "82"}',
                                  '{"mid_period_ms": NaN}', '{"mid_period_ms": true}'])
def test_a_garbled_record_fails(tmp_path, text):
    store = memo.Memo(tmp_path)
    key = memo.deck_key(DECK)
    (tmp_path / f"{key}.json").write_text(text)
    with pytest.raises(memo.MemoError):
        store.get(key, "mid_period_ms")


@pytest.mark.parametrize("bad", [float("nan"), None, "82", True])
def test_only_finite_numbers_are_kept(tmp_path, bad):
    with pytest.raises(memo.MemoError):
        memo.Memo(tmp_path).put(memo.deck_key(DECK), "mid_period_ms", bad)


class FakeMacro:
    """Counts the mid-code runs; its period is fixed."""

    def __init__(self, mid_ms):
        self.mid_ms, self.runs = mid_ms, 0

    def deck(self, code, temp=None, vdd=None, enable=None):
        return f"deck code {code} temp {temp} vdd {vdd}\n"

    def period(self, code, temp=None, vdd=None):
        self.runs += 1
        return self.mid_ms


def test_the_trimmed_runs_simulate_the_mid_code_period_once(tmp_path, monkeypatch):
    vvp = tmp_path / "seq.vvp"
    vvp.write_bytes(b"vvp")
    monkeypatch.setattr(trim, "COSIM_VVP", vvp)
    store, fake = memo.Memo(tmp_path / "memo"), FakeMacro(120.0)
    results = [trim.trim(fake, verify=False, memo=store) for _ in range(4)]
    assert fake.runs == 1
    assert results == [(120.0, trim.choose_code(120.0), None)] * 4
    assert trim.choose_code(120.0) == 7


def test_a_different_deck_is_simulated_again(tmp_path, monkeypatch):
    vvp = tmp_path / "seq.vvp"
    vvp.write_bytes(b"vvp")
    monkeypatch.setattr(trim, "COSIM_VVP", vvp)
    store = memo.Memo(tmp_path / "memo")
    slow, fast = FakeMacro(120.0), FakeMacro(85.0)
    fast.deck = lambda code, temp=None, vdd=None, enable=None: f"fast deck {code}\n"
    assert trim.trim(slow, verify=False, memo=store)[1] == 7
    assert trim.trim(fast, verify=False, memo=store)[1] == 25
    assert (slow.runs, fast.runs) == (1, 1)
