"""The sequencer's place and route: OpenROAD-flow-scripts (platform ihp-sg13g2) on the project's
synthesised netlist, then sign-off timing at the kit's slow and fast Liberty corners, one corner a
session, with a 5% derate.

Prints setup_slack_ns, hold_slack_ns (the worse of the two corners) and drc_violations (the
detailed router's last count). Any failed stage, missing report or unparsed number exits non-zero.

    python3 benches/flow.py            # from the project's root; build/flow holds every output
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PLATFORM = "ihp-sg13g2"
CORNERS = {  # the kit's Liberty corners, as the platform names them
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def run(cmd, log, env, cwd):
    """Runs a command with its output in log; a non-zero exit is a FlowError."""
    with open(log, "w") as out:
        status = subprocess.call(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if status != 0:
        raise FlowError(f"{' '.join(cmd[:3])} ... exited {status} (log {log})")


def last_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.?", text)
    if not counts:
        raise FlowError("detailed route log has no 'Number of violations'")
    return int(counts[-1])


def slacks(text):
    """worst_setup_ns and worst_hold_ns from a timing session's output; each exactly once."""
    out = {}
    for name in ("worst_setup_ns", "worst_hold_ns"):
        found = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing report: {len(found)} lines '{name} = number'")
        out[name] = float(found[0])
    if re.search(r"^\[?ERROR", text, re.M):
        raise FlowError("timing session printed an error")
    return out


def main():
    root = Path.cwd()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow at {flow_home}")
    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.time()

    # the netlist that the macro simulates, from the RTL and synth/sequencer.ys
    run(["make", "build/sequencer.v"], work / "netlist.log", os.environ.copy(), root)

    env = os.environ.copy()
    env.update(SEQ_ROOT=str(root), WORK_HOME=str(work), FLOW_HOME=str(flow_home))
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root}/flow/config.mk",
            f"SEQ_ROOT={root}", f"WORK_HOME={work}"]
    run(make + ["finish"], work / "flow.log", env, root)
    flow_minutes = (time.time() - start) / 60

    results = work / "results" / PLATFORM / "sequencer" / "base"
    logs = work / "logs" / PLATFORM / "sequencer" / "base"
    needed = [results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef",
              logs / "5_2_route.log"]
    for path in needed:
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"missing {path.relative_to(root)}")
    drc = last_violations((logs / "5_2_route.log").read_text())

    worst = {}
    for corner, lib in CORNERS.items():
        tenv = os.environ.copy()
        tenv.update(SEQ_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / lib),
                    SEQ_ODB=str(results / "6_final.odb"), SEQ_SDC_FINAL=str(results / "6_final.sdc"),
                    SEQ_SPEF=str(results / "6_final.spef"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(root / "flow" / "timing.tcl")],
            log, tenv, work)
        figures = slacks(log.read_text())
        print(f"# {corner}: setup {figures['worst_setup_ns']:.4f} ns, hold {figures['worst_hold_ns']:.4f} ns"
              f" (log build/flow/timing_{corner}.log)")
        worst[corner] = figures

    print(f"# flow {flow_minutes:.1f} min, whole bench {(time.time() - start) / 60:.1f} min")
    print(f"setup_slack_ns = {min(f['worst_setup_ns'] for f in worst.values()):.4f}")
    print(f"hold_slack_ns = {min(f['worst_hold_ns'] for f in worst.values()):.4f}")
    print(f"drc_violations = {drc}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
