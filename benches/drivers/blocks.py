"""Block decks of benches/blocks run inside a command bench, on signoff's header and netlist."""

import re

from benches.drivers import ngspice

BLOCKS = ngspice.ROOT / "benches" / "blocks"
CELLS = ngspice.ROOT / "cells"
INCLUDE = re.compile(r"^\.include\s+\.\./\.\./cells/([A-Za-z0-9_]+)\.spice\s*$", re.M)
# the schematic hold core, where the netlist has no hold_core: the droop deck probes devices inside
# its three cells, which the extracted core renumbers, so the model bench lists the three cells and
# the wrapper is included; a netlist with the extracted core keeps it
SCHEMATIC_WRAPPERS = ("hold_core",)
# cells that the extracted hold core holds flat
EXTRACTED_CHILDREN = {"hold_core": ("hold_mirror", "hold_node", "hold_amp")}


class BlockError(RuntimeError):
    pass


def corner_inputs(corner=None):
    """signoff's header and netlist, or outside signoff a corner header and the cells' schematics."""
    header = ngspice.signoff_header()
    if header is not None:
        netlist = ngspice.signoff_netlist()
        if netlist is None:
            raise BlockError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
        return header, netlist
    corner = corner or ngspice.environment_corner()
    cells = sorted(p for p in CELLS.glob("*.spice") if p.stem not in SCHEMATIC_WRAPPERS + ("sleep_timer",))
    return ngspice.corner_header(corner), "\n".join(p.read_text() for p in cells)


def header_temp(header):
    """The temperature that a corner header sets: its one .temp line; none or several fails."""
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        raise BlockError(f"the corner header has {len(found)} .temp lines, not one")
    return float(found[0])


def deck_text(bench, header, netlist, params=None, drop_temp=False):
    """The block deck with the header after its title, its cell includes replaced by the netlist
    and its .param lines set from PARAMS. drop_temp removes the deck's own .temp, so that the
    run's temperature holds."""
    text = (BLOCKS / bench).read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    flattened = {child for parent, children in EXTRACTED_CHILDREN.items() if parent in defined for child in children}
    for name in INCLUDE.findall(text):
        if name not in SCHEMATIC_WRAPPERS and name.lower() not in defined | flattened:
            raise BlockError(f"{bench}: cell {name} is not in the netlist")

    def include(match):
        name = match.group(1)
        if name in SCHEMATIC_WRAPPERS and name.lower() not in defined:
            return f".include {CELLS / (name + '.spice')}"
        return f"* {name} from the netlist"

    text = INCLUDE.sub(include, text)
    if drop_temp:
        text = re.sub(r"^\.temp\s.*$", "* temperature from the header", text, flags=re.M)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise BlockError(f"{bench}: no single .param {name} to set")
    title, _, body = text.partition("\n")
    return f"{title}\n{header}\n{netlist}\n{body}"


def run_block(bench, folder, header, netlist, params=None, name=None, drop_temp=False, required=()):
    """Run the deck, return its figures; a figure of REQUIRED missing, or fail != 0, raises."""
    name = name or bench.removesuffix(".sp")
    log = ngspice.run(deck_text(bench, header, netlist, params, drop_temp), folder, name=name)
    found = ngspice.figures(log)
    return require(found, required, f"{bench} ({name})")


def require(found, names, label="run"):
    """FOUND if every name of NAMES is in it and fail is 0 where printed; else BlockError."""
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockError(f"{label}: no figure {', '.join(missing)}")
    if found.get("fail", 0):
        raise BlockError(f"{label}: the deck reports fail = {found['fail']:g}")
    return found
