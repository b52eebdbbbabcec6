"""The session's reading of ngspice's output lines: Icarus time reversals."""

import io

import pytest

from model import ngspice
from model.session import DONE, Session


def test_reversal_known_answer():
    line = "Error: time reversal (0.09224257452->0.09224257418) in Icarus Shim VPI!"
    assert Session.reversal_s(line) == pytest.approx(3.4e-10, rel=1e-3)


def test_reversal_other_lines():
    assert Session.reversal_s("Error: no such vector v(x)") is None
    assert Session.reversal_s("Error: time reversal (0.1->) in Icarus Shim VPI!") is None
    assert Session.reversal_s("") is None


class FakeProc:
    def __init__(self, out):
        self.stdin = io.StringIO()
        self.stdout = io.StringIO(out + f"\n{DONE}\n")


def session_reading(out):
    s = Session.__new__(Session)
    s.proc, s.log, s.reversals = FakeProc(out), io.StringIO(), 0
    return s


def test_short_reversal_let_through_and_counted():
    s = session_reading("Error: time reversal (0.5->0.4999999999) in Icarus Shim VPI!\nok")
    assert s.command("tran") == ["Error: time reversal (0.5->0.4999999999) in Icarus Shim VPI!", "ok"]
    assert s.reversals == 1


def test_long_reversal_fails():
    s = session_reading("Error: time reversal (0.5->0.49) in Icarus Shim VPI!")
    with pytest.raises(ngspice.SpiceError):
        s.command("tran")


def test_forward_time_in_the_line_fails():
    s = session_reading("Error: time reversal (0.4->0.5) in Icarus Shim VPI!")
    with pytest.raises(ngspice.SpiceError):
        s.command("tran")


def test_other_error_fails():
    s = session_reading("Error: something else")
    with pytest.raises(ngspice.SpiceError):
        s.command("tran")
