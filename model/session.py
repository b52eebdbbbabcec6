"""An interactive ngspice run that can stop, change a source and resume."""

import os
import re
import subprocess
from pathlib import Path

from model import ngspice

DONE = "__session_done__"
REVERSAL = re.compile(r"^error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in icarus shim vpi!$", re.I)
MAX_REVERSAL_S = 10e-9   # a step back shorter than the bridges' 10 ns output edge is let through


class Session:
    """ngspice in pipe mode, one command at a time; every error fails."""

    def __init__(self, deck, folder, name="session", timeout=7200):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in env:
            env["SPICE_USERINIT_DIR"] = str(ngspice.spiceinit(self.folder / "init"))
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p"], cwd=self.folder, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.timeout = timeout
        self.reversals = 0       # Icarus time reversals let through (reversal_s)
        self.command(f"source {name}.sp")

    @staticmethod
    def reversal_s(line):
        """The step back of an 'Error: time reversal (T1->T2) in Icarus Shim VPI!' line, in s, or
        None for any other line. d_cosim steps Icarus once a time point converges; when ngspice
        then rejects that point and retries a little earlier, Icarus cannot go back."""
        found = REVERSAL.match(line.strip())
        if not found:
            return None
        return float(found.group(1)) - float(found.group(2))

    def command(self, text, allow_error=False):
        """Run one command and return its output lines."""
        self.proc.stdin.write(f"{text}\necho {DONE}\n")
        self.proc.stdin.flush()
        lines = []
        for line in self.proc.stdout:
            self.log.write(line)
            if DONE in line and not line.lstrip().startswith("ngspice"):
                break
            lines.append(line.rstrip("\n"))
        else:
            raise ngspice.SpiceError(f"ngspice ended during: {text}")
        self.log.flush()
        for line in lines:
            low = line.lower()
            if "timestep too small" in low or "simulation(s) aborted" in low or "fatal" in low:
                raise ngspice.SpiceError(f"{text}: {line.strip()}")
            back = self.reversal_s(line)
            if back is not None and 0 <= back < MAX_REVERSAL_S:
                # the logic's inputs change only at clock, reset and refresh edges, ms apart
                self.reversals += 1
                continue
            if not allow_error and low.startswith("error"):
                raise ngspice.SpiceError(f"{text}: {line.strip()}")
        return lines

    def measure(self, statement):
        """A meas result, or None where the measure does not succeed (yet)."""
        lines = self.command(f"meas tran {statement}", allow_error=True)
        name = statement.split()[0]
        if any(line.lower().startswith("error") for line in lines):
            return None
        found = ngspice.figures("\n".join(lines))
        return found.get(name)

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()
