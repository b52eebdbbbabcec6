import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_a_clean_bench_gives_its_edges_and_no_failure():
    assert logic.parse_bench(case("logic_tb_pass.log")) == (8105, 0)


def test_failures_are_the_bench_count_and_match_its_fail_lines():
    assert logic.parse_bench(case("logic_tb_fail.log")) == (8105, 2)


def test_a_clean_reset_test_gives_no_unknown_output():
    assert logic.parse_reset(case("logic_reset_pass.log")) == (3417, 0)


def test_unknown_outputs_are_counted_x_and_z():
    assert logic.parse_reset(case("logic_reset_unknown.log")) == (3417, 3)


@pytest.mark.parametrize("text", [
    "",                                                          # no output at all
    "sequencer_tb: 8105 edges, failures = 0\n",                  # never reached $finish
    "benches/blocks/sequencer_tb.sv:218: $finish called at 1 (1ns)\n",  # no count
    "sequencer_tb: 8105 edges, failures = 0\nERROR: something\n"
    "benches/blocks/sequencer_tb.sv:218: $finish called at 1 (1ns)\n",  # an unknown line
    "sequencer_tb: 8105 edges, failures = zero\n"
    "benches/blocks/sequencer_tb.sv:218: $finish called at 1 (1ns)\n",  # garbled count
    "sequencer_tb: 8105 edges, failures = 0\n"
    "FAIL t=50 edge 1: first PR1 1/5: want PR1 110 ready 0, got 100 ready 0\n"
    "benches/blocks/sequencer_tb.sv:218: $finish called at 1 (1ns)\n",  # count and lines disagree
    "sequencer_tb: 0 edges, failures = 0\n"
    "benches/blocks/sequencer_tb.sv:218: $finish called at 1 (1ns)\n",  # checked nothing
    case("logic_tb_pass.log") * 2,                               # two runs in one output
])
def test_garbled_or_missing_bench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text)


def test_the_reset_parser_refuses_the_other_bench():
    with pytest.raises(logic.LogicError):
        logic.parse_reset(case("logic_tb_pass.log"))


def test_a_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(logic.LogicError):
        logic.simulate(logic.BENCH, tmp_path)


def test_the_flow_takes_the_router_s_last_count():
    text = "[INFO DRT-0199]   Number of violations = 13.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.last_violations(text) == 0


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.last_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_the_flow_reads_both_slacks():
    text = "worst_setup_ns = 999996.8162\nworst_hold_ns = -0.0125\n"
    assert flow.slacks(text) == {"worst_setup_ns": 999996.8162, "worst_hold_ns": -0.0125}


@pytest.mark.parametrize("text", [
    "worst_setup_ns = 1.0\n",                                    # hold missing
    "worst_setup_ns = 1.0\nworst_hold_ns = INF\n",               # unparsed number
    "worst_setup_ns = 1.0\nworst_hold_ns = 0.2\nworst_hold_ns = 0.3\n",  # twice
    "[ERROR STA-0001] no file\nworst_setup_ns = 1.0\nworst_hold_ns = 0.2\n",
])
def test_a_garbled_timing_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)
