"""Flat Verilog netlist of kit standard cells to a SPICE subcircuit, pins in the kit's order."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")

SUPPLY_PINS = ("VDD", "VSS")

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<punct>[()\[\];,.:{}=#])
""", re.VERBOSE)


class NetlistError(RuntimeError):
    pass


# KIT CELLS

def read_cells(path):
    """Pin order of every .subckt in a SPICE file: {cell: [pins]}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: cell SPICE not found")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins = [w for w in words[2:] if "=" not in w]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt in cell SPICE")
    return cells


# VERILOG NETLIST

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out = []
    pos = 0
    while pos < len(text):
        if text[pos].isspace():
            pos += 1
            continue
        m = TOKEN.match(text, pos)
        if not m:
            raise NetlistError(f"cannot read Verilog near {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        value = m.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "ident"
        out.append((kind, value))
        pos = m.end()
    return out


class Reader:
    def __init__(self, toks, name):
        self.toks = toks
        self.i = 0
        self.name = name

    def peek(self):
        return self.toks[self.i][1] if self.i < len(self.toks) else None

    def next(self):
        if self.i >= len(self.toks):
            raise NetlistError(f"{self.name}: unexpected end of netlist")
        self.i += 1
        return self.toks[self.i - 1]

    def want(self, value):
        kind, got = self.next()
        if got != value:
            raise NetlistError(f"{self.name}: expected {value!r}, found {got!r}")

    def ident(self):
        kind, got = self.next()
        if kind != "ident":
            raise NetlistError(f"{self.name}: expected a name, found {got!r}")
        return got

    def number(self):
        kind, got = self.next()
        if kind != "number":
            raise NetlistError(f"{self.name}: expected a number, found {got!r}")
        return int(got)


def bit_name(net, index=None):
    return net if index is None else f"{net}[{index}]"


def read_range(rd):
    """[msb:lsb] after a declaration keyword, or None."""
    if rd.peek() != "[":
        return None
    rd.want("[")
    msb = rd.number()
    rd.want(":")
    lsb = rd.number()
    rd.want("]")
    return msb, lsb


def expand(name, rng):
    if rng is None:
        return [name]
    msb, lsb = rng
    step = -1 if msb >= lsb else 1
    return [bit_name(name, i) for i in range(msb, lsb + step, step)]


def read_net(rd, widths):
    """One bit of a connection: name, name[i], or None for ()."""
    if rd.peek() == ")":
        return None
    kind, value = rd.next()
    if kind == "const":
        raise NetlistError(f"{rd.name}: constant {value} on a cell pin (map it to tie cells)")
    if value == "{":
        raise NetlistError(f"{rd.name}: concatenation on a cell pin")
    if kind != "ident":
        raise NetlistError(f"{rd.name}: cannot read connection {value!r}")
    if rd.peek() == "[":
        rd.want("[")
        index = rd.number()
        if rd.peek() == ":":
            raise NetlistError(f"{rd.name}: part select on a cell pin")
        rd.want("]")
        return bit_name(value, index)
    rng = widths.get(value)
    if rng is not None and rng[0] != rng[1]:
        raise NetlistError(f"{rd.name}: bus {value} on a one-bit cell pin")
    return bit_name(value, rng[0]) if rng is not None else value


def read_module(rd):
    """Ports and cell instances of one module; the reader stands after 'module'."""
    name = rd.ident()
    header = []
    if rd.peek() == "(":
        rd.want("(")
        while rd.peek() != ")":
            header.append(rd.ident())
            if rd.peek() == ",":
                rd.next()
        rd.want(")")
    rd.want(";")
    widths = {}
    directions = {}
    instances = []
    while True:
        word = rd.ident()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            rng = read_range(rd)
            while True:
                net = rd.ident()
                widths[net] = rng
                if word != "wire":
                    directions[net] = word
                if rd.peek() != ",":
                    break
                rd.next()
            rd.want(";")
        elif word == "assign":
            raise NetlistError(
                f"{rd.name}: assign in module {name}: SPICE cannot alias nets"
                " (insert buffers for port connections)")
        else:
            cell = word
            if rd.peek() == "#":
                raise NetlistError(f"{rd.name}: parameters on cell {cell}")
            inst = rd.ident()
            rd.want("(")
            pins = {}
            while rd.peek() != ")":
                if rd.peek() != ".":
                    raise NetlistError(f"{rd.name}: {inst} connects by position, not by pin name")
                rd.want(".")
                pin = rd.ident()
                rd.want("(")
                if pin in pins:
                    raise NetlistError(f"{rd.name}: {inst} connects pin {pin} twice")
                pins[pin] = read_net(rd, widths)
                rd.want(")")
                if rd.peek() == ",":
                    rd.next()
            rd.want(")")
            rd.want(";")
            instances.append((cell, inst, pins))
    for port in header:
        if port not in directions:
            raise NetlistError(f"{rd.name}: port {port} of {name} has no direction")
    ports = [b for p in header for b in expand(p, widths[p])]
    return name, ports, instances


def read_netlist(path):
    """{module: (ports, instances)} of a Verilog netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    rd = Reader(tokens(path.read_text()), str(path))
    modules = {}
    while rd.peek() is not None:
        kind, word = rd.next()
        if word == "module":
            name, ports, instances = read_module(rd)
            modules[name] = (ports, instances)
        else:
            raise NetlistError(f"{path}: unexpected {word!r} outside a module")
    if not modules:
        raise NetlistError(f"{path}: no module")
    return modules


# SPICE

def spice_node(net):
    """cnt[3] -> cnt_3_, a.b -> a_b; plain names stay."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def unique(names, what):
    """{spice name: verilog name}; fails when two names become one."""
    seen = {}
    for name in names:
        node = spice_node(name)
        if seen.setdefault(node, name) != name:
            raise NetlistError(f"{what} {seen[node]} and {name} both become {node}")
    return seen


def convert(netlist, cells, top=None, vdd="VDDL", vss="VSS"):
    """SPICE text of module TOP: one X line a cell, nodes in the order of the cell's .subckt
    line in CELLS (matched by pin name), VDD and VSS on the supply ports. CELLS is not copied."""
    modules = read_netlist(netlist)
    pin_orders = read_cells(cells)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{netlist}: {len(modules)} modules, name the top one")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{netlist}: no module {top}")
    ports, instances = modules[top]

    nodes = unique(ports + [n for _, _, pins in instances for n in pins.values() if n], "nets")
    unique([inst for _, inst, _ in instances], "instances")
    for supply in (vdd, vss):
        if supply in nodes:
            raise NetlistError(f"net {nodes[supply]} clashes with supply {supply}")

    lines = [f".subckt {top} " + " ".join(spice_node(p) for p in ports) + f" {vdd} {vss}"]
    used = set()
    for cell, inst, pins in instances:
        if cell in modules:
            raise NetlistError(f"{inst}: module {cell} is not flattened")
        if cell not in pin_orders:
            raise NetlistError(f"{inst}: unknown cell {cell}")
        order = pin_orders[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"{inst}: cell {cell} has no pin {pin}")
        for pin in SUPPLY_PINS:
            if pin not in order:
                raise NetlistError(f"{inst}: cell {cell} has no supply pin {pin}")
        row = []
        for pin in order:
            if pin == "VDD":
                row.append(vdd)
            elif pin == "VSS":
                row.append(vss)
            elif pins.get(pin) is None:
                raise NetlistError(f"{inst}: pin {pin} of {cell} is not connected")
            else:
                used.add(pins[pin])
                row.append(spice_node(pins[pin]))
        lines.append(f"X{spice_node(inst)} " + " ".join(row) + f" {cell}")
    for port in ports:
        if port not in used:
            raise NetlistError(f"port {port} of {top} reaches no cell")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="flat Verilog netlist of kit cells")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--cells", default=str(KIT_CELLS), help="kit cell SPICE (pin orders)")
    ap.add_argument("--top", help="module to convert (default: the only one)")
    ap.add_argument("--vdd", default="VDDL", help="node for the cells' VDD")
    ap.add_argument("--vss", default="VSS", help="node for the cells' VSS")
    args = ap.parse_args(argv)
    try:
        text = convert(args.netlist, args.cells, args.top, args.vdd, args.vss)
    except NetlistError as exc:
        print(f"netlist_to_spice: {exc}", file=sys.stderr)
        return 1
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
