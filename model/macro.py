"""Whole-macro transients in steps: power-up, pins changed between steps, edges counted."""

import os
import re
from pathlib import Path

from model import ngspice
from model.session import Session

CODES = 32


class MacroError(ValueError):
    pass


EDGE_HOLD = 9        # rising CLK edges from power-up: P1 1..5, P2 6, P3 7, P4a 8, hold from 9
EDGE_WAKE = 2        # edges after a refresh request: 1 to synchronise, then P0
EDGE_REFRESH = 11    # edges after a refresh request: 1 to synchronise, P0, P1 x5, P2, P3, P4a, hold
STEP_S = 0.1         # the run is stopped and checked this often
MAX_STEP = "50u"     # the transient's longest step (macro_deck's .tran)
PIN_TAU_S = 10e-6    # time constant of a pin changed between steps (trim code, REFRESH)
SUPPLY_TAU_S = 1e-3  # time constant of a supply step (step_supply): VDD moves as a regulator's output does
LIMIT_S = 5.0        # no macro run needs longer: a run that gets here has failed
COSIM = ngspice.ROOT / "benches" / "cosim" / "sequencer_cosim.spice"


def vddl_ratio(path=COSIM):
    """VDDL / VDD for the bridges, from its one place: the .param line of sequencer_cosim.spice."""
    found = re.findall(r"^\.param\s+vddl_ratio\s*=\s*([0-9.]+)\s*$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise MacroError(f"{path}: needs one '.param vddl_ratio=...' line")
    return float(found[0])


VDDL_RATIO = vddl_ratio()   # 0.44: 0.530 V at 1.2 V, tt; the co-simulated logic's outputs swing to it
COSIM_VVP = ngspice.ROOT / "build" / "cosim" / "sequencer.vvp"


def enable_source(changes):
    """EN's control source: high throughout, or starting low and toggling at each time of CHANGES
    (seconds, rising first) with 10 us edges. The times are set before the run, so that each
    edge is a breakpoint: EN changed between steps of a run stopped it at the release."""
    if changes is None:
        return "dc 1"
    points, level, last = ["0 0"], 0, 0.0
    for time in changes:
        if not isinstance(time, (int, float)) or time <= last + 10e-6:
            raise MacroError(f"enable changes must rise in time: {changes!r}")
        last = time
        points += [f"{time:.6g} {level}", f"{time + 10e-6:.6g} {1 - level}"]
        level = 1 - level
    return f"pwl({' '.join(points)})"


def macro_deck(code, header, netlist, top, temp=None, vdd=None, title="macro run",
               vvp=COSIM_VVP, enable=None):
    """The macro at CODE, with pins on DC sources that a session can change.

    The sequencer is co-simulated: the synthesised netlist runs in Icarus (d_cosim, the compiled
    VVP), with kit buffers at transistor level on its pins; everything else is transistors.
    """
    if not 0 <= code < CODES:
        raise MacroError(f"code {code} outside 0..{CODES - 1}")
    lines = [f"{title}: code {code}"]
    for line in header.splitlines():
        low = line.strip().lower()
        if temp is not None and low.startswith(".temp"):
            continue
        if vdd is not None and low.startswith(".param vdd"):
            continue
        lines.append(line)
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    # each trim pin through a first-order filter (PIN_TAU_S): Run.set_code changes its source
    # between steps of the run, and a pin stepped in one time point can stop the run
    pins = "\n".join(
        f"vtrim{bit} trim{bit}_c 0 dc {{{'vdd' if (code >> bit) & 1 else 0}}}\n"
        f"rtf{bit} trim{bit}_c trim{bit}_f 1k\n"
        f"ctf{bit} trim{bit}_f 0 {PIN_TAU_S / 1e3:.6g}\n"
        f"etf{bit} trim{bit}_s 0 trim{bit}_f 0 1\n"
        f"rtrim{bit} trim{bit}_s TRIM{bit} 10k" for bit in range(5))
    lines += [netlist, f".include {top}", f".include {COSIM}",
              f'.model sequencer_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]', f"""
vsup VDD vs2 pwl(0 0 1m {{vdd}})
* a supply step (Run.step_supply) changes vstep between steps of the run, and VDD follows it through
* a first-order filter: stepped in one time point, VDD stopped the run at fast_hot
vstep stepc 0 dc 0
rstep stepc stepf 1k
cstep stepf 0 {SUPPLY_TAU_S / 1e3:.6g}
estep vs2 0 stepf 0 1
* EN follows VDD while ven is 1 and is 0 while it is 0, through 10 kOhm and 10 pF of board and pin
ben en_s 0 v=v(VDD)*v(enctl)
ven enctl 0 {enable_source(enable)}
ren en_s EN 10k
cen EN 0 10p
{pins}
* REFRESH likewise: Run.refresh changes vref between steps of the run; stepped in one time point
* through the pin's 100 ns, its fall stopped the supply run at fast_hot with the extracted hold core
vref rc 0 dc 0
rrf rc rf 1k
crf rf 0 {PIN_TAU_S / 1e3:.6g}
erf rs 0 rf 0 1
rref rs REFRESH 10k
cref REFRESH 0 10p
cclk CLK 0 1p
crdy READY 0 1p
xdut VDD 0 EN REFRESH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY VDDL clk_l rst_l ready_l bias_l p1_l
+ guard_l sleep_timer_core
xseq clk_l rst_l REFRESH ready_l bias_l p1_l guard_l VDDL 0 sequencer_cosim vddl={{vdd*{VDDL_RATIO}}}
* gear of order 2: with order 1 ngspice aborts at the end of a run with XSPICE elements. chgtol
* 1e-16, under the charge that a comparator's inner node moves (a few fF by 0.1 V): at 1e-15 the
* truncation error did not see comparator_lo's o1 speed up, a 200 us step was tried across the
* trip, and Newton ran to NaN. Steps of 50 us at most: at 200 us the first hold period at tt, 0 C,
* 1.32 V came out 0.19% short of a tight run (docs/design-notes.md, Simulation of the whole macro)
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16
.save v(CLK) v(READY) v(VDD) v(xdut.bn) v(xdut.xhold.bn2)
.tran 10u {LIMIT_S} 0 {MAX_STEP}
.end
"""]
    return "\n".join(lines)


class Run:
    """One macro transient that is run in steps and can be changed between them."""

    def __init__(self, session, vdd, code):
        self.session, self.vdd, self.code, self.time = session, vdd, code, 0.0
        self.started = False

    def advance(self, seconds):
        target = self.time + seconds
        if target > LIMIT_S:
            raise MacroError(f"no result after {LIMIT_S} s of simulated time")
        self.session.command("delete all")
        self.session.command(f"stop when time > {target:.6g}")
        self.session.command("resume" if self.started else "run")
        self.started, self.time = True, target

    def edge(self, count, after=0.0):
        level = self.vdd / 2
        return self.session.measure(f"edge{count} when v(CLK)={level:.6g} rise={count} td={after:.6g}")

    def period_at(self, count, after=0.0):
        """Milliseconds between rising edges COUNT and COUNT+1 after AFTER, running on as needed."""
        if not self.started:
            self.advance(STEP_S)
        while self.edge(count + 1, after) is None:
            self.advance(STEP_S)
        return (self.edge(count + 1, after) - self.edge(count, after)) * 1e3

    def set_code(self, code):
        self.code = code
        for bit in range(5):
            level = self.vdd if (code >> bit) & 1 else 0
            self.session.command(f"alter vtrim{bit} dc={level}")

    def step_supply(self, volts):
        """Moves VDD by VOLTS with a time constant of SUPPLY_TAU_S (one source in series with the
        ramp, through a filter), and the trim pins to the new level at once."""
        self.session.command(f"alter vstep dc={volts}")
        self.vdd += volts
        self.set_code(self.code)

    def value(self, node, at):
        return self.session.measure(f"value find v({node}) at={at:.6g}")

    def refresh(self):
        """A 1 ms request on the REFRESH pin; returns its start time."""
        start = self.time
        self.session.command(f"alter vref dc={self.vdd}")
        self.advance(1e-3)
        self.session.command("alter vref dc=0")
        return start


class Macro:
    """The whole macro, inside signoff (its header and netlist) or at a named corner."""

    def __init__(self, folder, corner=None):
        self.folder = Path(folder)
        header = ngspice.signoff_header()
        netlist = ngspice.signoff_netlist()
        if header is None:
            corner = corner or "tt"
            header = ngspice.corner_header(corner)
            netlist = local_netlist()
            self.vdd = ngspice.CORNERS[corner]["vdd"]
        else:
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        if netlist is None:
            raise MacroError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
        self.header, self.netlist = header, netlist
        self.top = ngspice.ROOT / "cells" / "sleep_timer.spice"
        self.runs = 0

    def deck(self, code, temp=None, vdd=None, enable=None):
        """The text of the run that start() would simulate."""
        return macro_deck(code, self.header, self.netlist, self.top, temp, vdd, enable=enable)

    def start(self, code, temp=None, vdd=None, enable=None):
        if not COSIM_VVP.exists():
            raise MacroError(f"{COSIM_VVP} is missing: run make first")
        self.runs += 1
        deck = self.deck(code, temp, vdd, enable)
        session = Session(deck, self.folder, name=f"run{self.runs}_code{code}")
        return Run(session, self.vdd if vdd is None else vdd, code)

    def period(self, code, temp=None, vdd=None):
        """Power-up at CODE: the first full hold period."""
        run = self.start(code, temp, vdd)
        try:
            return run.period_at(EDGE_HOLD)
        finally:
            run.session.close()


def local_netlist():
    cells = sorted((ngspice.ROOT / "cells").glob("*.spice"))
    parts = [p.read_text() for p in cells if p.stem != "sleep_timer"]
    sequencer = ngspice.ROOT / "build" / "sequencer.spice"
    if not sequencer.exists():
        raise MacroError(f"{sequencer} is missing: run make first")
    kit = ngspice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    parts += [sequencer.read_text(), f".include {kit}"]
    return "\n".join(parts)


