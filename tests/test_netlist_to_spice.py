import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"
CELLS = CASES / "netlist_to_spice_cells.spice"
TINY = CASES / "netlist_to_spice_tiny.v"

spec = importlib.util.spec_from_file_location("netlist_to_spice", SCRIPT)
n2s = importlib.util.module_from_spec(spec)
spec.loader.exec_module(n2s)


def cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_tiny_netlist_gives_known_spice(tmp_path):
    out = tmp_path / "tiny.spice"
    done = cli(TINY, "--cells", CELLS, "-o", out)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (CASES / "netlist_to_spice_tiny.spice").read_text()


def test_pins_follow_kit_order_not_verilog_order():
    text = n2s.convert(TINY, CELLS)
    ff = [line for line in text.splitlines() if line.endswith("sg13g2_dfrbpq_1")]
    assert ff == ["Xff_q q clk _0_ rst_n VDDL VSS sg13g2_dfrbpq_1"]


def test_supply_names_follow_options():
    text = n2s.convert(TINY, CELLS, vdd="VD", vss="GND")
    assert text.splitlines()[0].endswith(" VD GND")
    assert "VDDL" not in text


def test_unknown_cell_fails(tmp_path):
    done = cli(CASES / "netlist_to_spice_unknown.v", "--cells", CELLS, "-o", tmp_path / "x.spice")
    assert done.returncode != 0
    assert "unknown cell sg13g2_nokit_1" in done.stderr
    assert not (tmp_path / "x.spice").exists()


def test_missing_netlist_fails(tmp_path):
    done = cli(tmp_path / "absent.v", "--cells", CELLS, "-o", tmp_path / "x.spice")
    assert done.returncode != 0
    assert "netlist not found" in done.stderr


def test_missing_cell_spice_fails(tmp_path):
    with pytest.raises(n2s.NetlistError, match="cell SPICE not found"):
        n2s.convert(TINY, tmp_path / "absent.spice")


def test_unknown_pin_fails(tmp_path):
    bad = tmp_path / "pin.v"
    bad.write_text(TINY.read_text().replace(".B(a[0])", ".C(a[0])"))
    with pytest.raises(n2s.NetlistError, match="no pin C"):
        n2s.convert(bad, CELLS)


def test_unconnected_pin_fails(tmp_path):
    bad = tmp_path / "open.v"
    bad.write_text(TINY.read_text().replace(".L_HI(one)", ".L_HI()"))
    with pytest.raises(n2s.NetlistError, match="L_HI of sg13g2_tiehi is not connected"):
        n2s.convert(bad, CELLS)


def test_constant_on_pin_fails(tmp_path):
    bad = tmp_path / "const.v"
    bad.write_text(TINY.read_text().replace(".D(_0_)", ".D(1'b1)"))
    with pytest.raises(n2s.NetlistError, match="constant"):
        n2s.convert(bad, CELLS)
