"""The sequencer's logic bench: the self-checking RTL bench (benches/blocks/sequencer_tb.sv) and the
reset test (benches/blocks/sequencer_reset_tb.sv), each compiled with rtl/sequencer.sv and run in
Icarus.

Prints failures (checks of the RTL against the bench's reference that failed) and unknown_outputs
(output bits X or Z after reset, counted at every check). Every line that the simulator prints must
be one the parser knows; a missing tool, a non-zero exit, an unknown line or a missing or
inconsistent count exits non-zero, and nothing is printed as a figure.

    python3 benches/logic.py           # from the project's root; outputs in $SIGNOFF_DIR or build/logic
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = "rtl/sequencer.sv"
BENCH = "benches/blocks/sequencer_tb.sv"
RESET = "benches/blocks/sequencer_reset_tb.sv"

FINISH = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\w+\)$")
TB_SUMMARY = re.compile(r"^sequencer_tb: (\d+) edges, failures = (\d+)$")
TB_FAIL = re.compile(r"^FAIL t=\d+ edge \d+: .+$")
RESET_SUMMARY = re.compile(r"^sequencer_reset_tb: (\d+) checks, unknown_outputs = (\d+)$")
RESET_UNKNOWN = re.compile(r"^UNKNOWN t=\d+ .+:\s+(ready|bias_on|p1|guard) = [xz]$")


class LogicError(Exception):
    pass


def _parse(text, summary, detail, what):
    """(count of the run, figure) from a bench's output: one summary line, one $finish line, and
    as many detail lines as the figure says; any other line is an error."""
    found, details, finished = [], 0, 0
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if m := summary.match(line):
            found.append((int(m.group(1)), int(m.group(2))))
        elif detail.match(line):
            details += 1
        elif FINISH.match(line):
            finished += 1
        else:
            raise LogicError(f"{what}: unparsed line: {line[:120]}")
    if len(found) != 1:
        raise LogicError(f"{what}: {len(found)} summary lines, one expected")
    if finished != 1:
        raise LogicError(f"{what}: the run did not reach its $finish")
    runs, figure = found[0]
    if runs == 0:
        raise LogicError(f"{what}: the run checked nothing")
    if details != figure:
        raise LogicError(f"{what}: {details} detail lines against a count of {figure}")
    return runs, figure


def parse_bench(text):
    """(edges, failures) of sequencer_tb."""
    return _parse(text, TB_SUMMARY, TB_FAIL, "sequencer_tb")


def parse_reset(text):
    """(checks, unknown_outputs) of sequencer_reset_tb."""
    return _parse(text, RESET_SUMMARY, RESET_UNKNOWN, "sequencer_reset_tb")


def simulate(bench, work):
    """Compiles and runs one bench with the RTL; returns the simulator's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found")
    name = Path(bench).stem
    image = work / f"{name}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(image), bench, RTL],
                          capture_output=True, text=True)
    if comp.returncode != 0 or comp.stdout.strip() or comp.stderr.strip():
        raise LogicError(f"iverilog {name}: exit {comp.returncode}: {(comp.stdout + comp.stderr).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise LogicError(f"vvp {name}: exit {run.returncode}: {run.stderr.strip()[:400]}")
    return run.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    work.mkdir(parents=True, exist_ok=True)
    edges, failures = parse_bench(simulate(BENCH, work))
    checks, unknown = parse_reset(simulate(RESET, work))
    print(f"# sequencer_tb: {edges} edges; sequencer_reset_tb: {checks} checks (logs in {work})")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
