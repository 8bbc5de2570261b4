"""Run set-up, decks and kit helpers of the command benches"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import IREF_DESIGN, IREF_WINDOW  # noqa: E402
from rails import check_rails, exempt_nodes, receiver_instances  # noqa: E402
from spice import SimulationError, figures  # noqa: E402
from waveform import MeasurementError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IREF_WINDOW_NA = tuple(ratio * IREF_DESIGN * 1e9 for ratio in IREF_WINDOW)
RECEIVER_PROBE = "@m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]"
FILTER_PROBE = "@m.xreference.xm5.msky130_fd_pr__pfet_01v8[id]"

# res_xhigh_po body coefficients from the kit's model card
XHIGH_TNOM = 25.0
XHIGH_TC2 = 2.7e-6
XHIGH_SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
XHIGH_DL = 0.0592
XHIGH_INSTANCE = re.compile(r"(?im)^(x\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po\b.*?\bl\s*=\s*)([0-9.eE+-]+)")


def say(message):
    """Progress line on stderr, so that it stays out of the figures."""
    print(message, file=sys.stderr, flush=True)


def header_at(header, temp, vdd):
    """The signoff header with its temperature and supply replaced."""
    text = open(header).read()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError("the header has no single .temp and .param vdd line")
    return text


def xhigh_factor(temp, res):
    """Body resistance at temp over that at tnom, by the kit's tc1 and tc2."""
    tc1 = -1.47e-3 - 5e-7 * XHIGH_SHEET[res]
    delta = temp - XHIGH_TNOM
    return 1 + tc1 * delta + XHIGH_TC2 * delta * delta


def restore_coefficient(netlist_text, temp, res):
    """Scale every res_xhigh_po body length by the kit's temperature factor."""
    factor = xhigh_factor(temp, res)

    def scaled(match):
        length = float(match.group(2))
        return f"{match.group(1)}{(length - XHIGH_DL) * factor + XHIGH_DL:.6g}"

    text, count = XHIGH_INSTANCE.subn(scaled, netlist_text)
    return text, count


def coefficient_dropped(folder, header):
    """Whether ngspice leaves out the res_xhigh_po body coefficient, from one resistor at 0 and 70 C."""
    readings = {}
    for temp in (0.0, 70.0):
        deck = os.path.join(folder, f"xhigh_{temp:g}.sp")
        with open(deck, "w") as handle:
            handle.write(f"""* one res_xhigh_po at {temp:g} C
{header_at(header, temp, 1.8)}
isense 0 top dc 1u
xresistor top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=100
.control
op
let reading = v(top)
print reading
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        values = figures(result.stdout)
        if result.returncode != 0 or "reading" not in values:
            raise SimulationError(f"the resistor check at {temp:g} C failed")
        readings[temp] = values["reading"]
    seen = readings[70.0] / readings[0.0] - 1
    expected = xhigh_factor(70.0, "typ") / xhigh_factor(0.0, "typ") - 1
    say(f"res_xhigh_po from 0 to 70 C: {100 * seen:+.2f} % in ngspice, {100 * expected:+.2f} % by the kit")
    return abs(seen) < 0.2 * abs(expected)


def string_nodeset(reference):
    """Start the reference string near its 20 nA level.

    The kit's res_xhigh_po body falls to zero resistance near a kilovolt across it, and from a
    cold start at some codes the operating point lands there, with the string node at thousands of
    volts. A nodeset keeps Newton away from that branch.
    """
    return f".nodeset v({reference}.nr)=0.085 v({reference}.nx)=0.07"


def guard_nodeset(guard, level="{vdd}"):
    """Start the guard's resistor copy at the supply, or at 0 V for a deck that starts on a ramp.

    The copy hangs from vdd through res_xhigh_po, whose false branch caught one mismatch sample
    at the start of a supply ramp, with the copy's foot at -2.1 V and the guard never released.
    A nodeset only steers the first Newton steps and left one sample on that branch, so a deck
    that starts from a steady supply also holds the copy there with .ic for its operating point.
    """
    nodeset = f".nodeset v({guard}.tx)={level} v({guard}.t)={level}"
    if level == 0:
        return nodeset
    return nodeset + f"\n.ic v({guard}.tx)={level} v({guard}.t)={level}"


def check_receiver_rails(table, nodes, supply, prefix="xdut"):
    """Fail when a saved node of the receiver leaves the rails, other than those its cells exempt."""
    instances = receiver_instances(os.path.join(ROOT, "cells", "lfwake.spice"), prefix)
    exempt = exempt_nodes(os.path.join(ROOT, "cells"), instances)
    check_rails(table, nodes, supply, exempt, report=say)


def check_block_rails(table, nodes, supply):
    """Fail when a saved node of a block deck leaves the rails."""
    check_rails(table, nodes, supply, report=say)


def reference_na(session, probe):
    """Reference output current at the operating point, checked against its window."""
    values = figures(session.step(["op", f"let iref_na = abs({probe})*1e9", "print iref_na"]))
    if "iref_na" not in values:
        raise SimulationError("no reference current at the operating point")
    current = values["iref_na"]
    say(f"reference output {current:.3f} nA")
    low, high = IREF_WINDOW_NA
    if not low <= current <= high:
        raise SimulationError(f"reference current {current:.3f} nA lies outside {low:g} to {high:g} nA")
    return current


def netlist_at(folder, netlist, temp, restore, res):
    """The cell netlist, with the res_xhigh_po coefficient restored for temp where asked."""
    if not restore:
        return netlist
    text, count = restore_coefficient(open(netlist).read(), temp, res)
    if count == 0:
        raise SimulationError("no res_xhigh_po instance found to restore")
    path = os.path.join(folder, f"cells_{temp:g}C.spice")
    with open(path, "w") as handle:
        handle.write(text)
    say(f"restored the kit's tc1 and tc2 on {count} res_xhigh_po bodies at {temp:g} C")
    return path


def resistor_corner(header_text):
    """The kit's resistor corner (typ, high or low) that a signoff header includes."""
    found = set(re.findall(r"parameters_res_(nom|high|low)\.spice", header_text))
    if len(found) != 1:
        raise SimulationError("the header names no single resistor corner")
    return {"nom": "typ", "high": "high", "low": "low"}[found.pop()]


class Run:
    """A signoff run's folder, files, supply, temperature and resistor corner."""

    def __init__(self, extra=()):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.values = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in extra}
        with open(self.header) as handle:
            self.res = resistor_corner(handle.read())
        self.restore = False

    def check_coefficient(self):
        """Find out whether ngspice drops the res_xhigh_po coefficient, and say so."""
        self.restore = coefficient_dropped(self.folder, self.header)
        if self.restore:
            say("ngspice leaves out the res_xhigh_po body coefficient, so this bench restores it")
        return self.restore

    def netlist_at(self, temp):
        """The cell netlist at a temperature, restored where ngspice needs it."""
        return netlist_at(self.folder, self.netlist, temp, self.restore, self.res)

    def held_netlist(self):
        """The cell netlist at the run's own temperature."""
        return self.netlist_at(self.temp)


def start_run(extra=()):
    """The run that signoff set up for this bench, or None and the exit status when it can't start."""
    try:
        return Run(extra), 0
    except KeyError as error:
        say(f"run this under signoff: {error} is not set")
        return None, 2
    except (SimulationError, OSError) as error:
        say(f"bench failed: {error}")
        return None, 1


def run_bench(body, extra=()):
    """Run body(run) on the run that signoff set up, and return the bench's exit status."""
    run, status = start_run(extra)
    if run is None:
        return status
    try:
        body(run)
    except (SimulationError, MeasurementError, OSError) as error:
        say(f"bench failed: {error}")
        return 1
    return 0


def run_batch(deck, folder, log_name):
    """Run a deck in ngspice batch mode, its output in a log, and fail on a non-zero exit."""
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}; see {log_name}")
