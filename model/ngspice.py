"""Corner headers and batch runs of ngspice for the project's own decks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# same three corners as the locked limits
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow_cold": dict(process="ss", vdd=1.0, temp=0, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot": dict(process="ff", vdd=1.32, temp=70, res="bcs", cap="bcs", hbt="bcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def corner_header(name, temp=None, vdd=None, seed=None, mismatch=False):
    """Kit .lib lines, temperature and supply for one corner."""
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}")
    c = CORNERS[name]
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {c['temp'] if temp is None else temp}")
    lines.append(f".param vdd={c['vdd'] if vdd is None else vdd}")
    return "\n".join(lines) + "\n"


def environment_corner():
    """The corner signoff runs a command bench at, or tt outside signoff."""
    return os.environ.get("SIGNOFF_CORNER", "tt")


def signoff_header():
    """The header signoff wrote for this run, or None outside signoff."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else None


def signoff_netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    return Path(path).read_text() if path else None


def spiceinit(folder):
    """An init file like signoff's: one thread, the kit's OSDI models."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    text += [f"osdi {OSDI}/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")
    return folder


def run(deck, folder, name="run", timeout=3600):
    """Write DECK into FOLDER, run ngspice in batch, return its log text.

    Raises SpiceError when ngspice fails, times out or reports an error.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        env["SPICE_USERINIT_DIR"] = str(spiceinit(folder / "init"))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, env=env, timeout=timeout,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{path}: ngspice timed out after {timeout} s") from exc
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited {done.returncode}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation(s) aborted" in low:
            raise SpiceError(f"{path}: {line.strip()}")
    return log


def figures(log):
    """Every 'name = number' line of a log, last value wins."""
    found = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return found
