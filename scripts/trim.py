#!/usr/bin/env python3
"""Filter corner trim and THD benches"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import IREF_DESIGN, IREF_WINDOW  # noqa: E402
from spice import Session, SimulationError, figures  # noqa: E402
from waveform import MeasurementError, read_table, thd_db  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET_KHZ = 4.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
BITS = 5
TOP_CODE = 2 ** BITS - 1
THD_FREQUENCY = 500.0
THD_AMPLITUDE = 0.4
IREF_WINDOW_NA = tuple(ratio * IREF_DESIGN * 1e9 for ratio in IREF_WINDOW)
RECEIVER_PROBE = "@m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]"
FILTER_PROBE = "@m.xreference.xm5.msky130_fd_pr__pfet_01v8[id]"

# res_xhigh_po body coefficients from the kit's model card
XHIGH_TNOM = 25.0
XHIGH_TC2 = 2.7e-6
XHIGH_SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
XHIGH_DL = 0.0592
XHIGH_INSTANCE = re.compile(r"(?im)^(x\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po\b.*?\bl\s*=\s*)([0-9.eE+-]+)")


def successive_approximation(corner_of, target=TARGET_KHZ, bits=BITS):
    """Set each bit from the MSB down, keeping it while the corner stays at or below target.

    Then take whichever of the code and the next is closer to target, clamped at the
    top code. corner_of(code) returns the corner in kHz and must rise with the code.
    Returns (code, corner at that code).
    """
    top = 2 ** bits - 1
    measured = {}

    def corner(code):
        if code not in measured:
            measured[code] = corner_of(code)
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if corner(trial) <= target:
            code = trial
    if code == top:
        return code, corner(code)
    low, high = corner(code), corner(code + 1)
    if high < low:
        raise SimulationError(f"the corner falls from code {code} to {code + 1}")
    if abs(high - target) < abs(low - target):
        return code + 1, high
    return code, low


def pin_levels(code, vdd):
    return {f"trim{bit}": (vdd if code >> bit & 1 else 0.0) for bit in range(BITS)}


def set_code(code, vdd):
    """ngspice commands that drive the trim pin sources to a code."""
    return [f"alter v{name} dc={level:g}" for name, level in pin_levels(code, vdd).items()]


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
{header_at(header, temp, TRIM_VDD)}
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
    print(f"res_xhigh_po from 0 to 70 C: {100 * seen:+.2f} % in ngspice, {100 * expected:+.2f} % by the kit",
          file=sys.stderr)
    return abs(seen) < 0.2 * abs(expected)


def trim_deck(header_text, netlist):
    return f"""* trim search on the receiver
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
.include {ROOT}/benches/reader_tank.sp
vsupply vdd 0 {{vdd}}
{trim_sources()}
xtank vdd emf rfin vcm reader_tank
vemf emf 0 dc 0 ac 1
xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
cwake wake 0 10p
{string_nodeset("xdut.xreference")}
.end
"""


def string_nodeset(reference):
    """Start the reference string near its 20 nA level.

    The kit's res_xhigh_po body falls to zero resistance near a kilovolt across it, and from a
    cold start at some codes the operating point lands there, with the string node at thousands of
    volts. A nodeset keeps Newton away from that branch.
    """
    return f".nodeset v({reference}.nr)=0.085 v({reference}.nx)=0.07"


def trim_sources():
    lines = []
    for bit in range(BITS):
        lines.append(f"vtrim{bit} tdrive{bit} 0 dc 0")
        lines.append(f"rtrim{bit} tdrive{bit} trim{bit} 1k")
    return "\n".join(lines)


def thd_deck(header_text, netlist, vdd):
    centre = (0.45 + vdd - 0.3) / 2
    return f"""* filter distortion at the trimmed code
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
vsupply vdd 0 {{vdd}}
{trim_sources()}

* blocks in the order of lfwake, so that a mismatch sample draws the same devices as the search
xreference vdd 0 iref_dac iref_det iref_cmp ptat_reference
xdac vdd 0 iref_dac ibias trim0 trim1 trim2 trim3 trim4 trim_dac
xdetector vdd 0 vcm vcm iref_det envdummy thrdummy envelope_detector
xfilter vdd 0 in filt ibias gmc_lowpass
xcomparator vdd 0 filt thr iref_cmp wake hysteresis_comparator

vthr thrsrc 0 dc {centre:.4f}
rthr thrsrc thr 1meg
vcm vcm 0 dc {{vdd/2}}
cwake wake 0 10p
vsine src 0 dc {centre:.4f} sin({centre:.4f} {THD_AMPLITUDE} {THD_FREQUENCY:g})
rsource src in 10k
{string_nodeset("xreference")}
.end
"""


def reference_na(session, probe):
    """Reference output current at the operating point, checked against its window."""
    values = figures(session.step(["op", f"let iref_na = abs({probe})*1e9", "print iref_na"]))
    if "iref_na" not in values:
        raise SimulationError("no reference current at the operating point")
    current = values["iref_na"]
    print(f"reference output {current:.3f} nA", file=sys.stderr)
    low, high = IREF_WINDOW_NA
    if not low <= current <= high:
        raise SimulationError(f"reference current {current:.3f} nA lies outside {low:g} to {high:g} nA")
    return current


def corner_khz(session, code, vdd):
    session.step(set_code(code, vdd))
    reference_na(session, RECEIVER_PROBE)
    commands = [
        "ac dec 50 100 100k",
        "let gain = vdb(xdut.filt) - vdb(xdut.env)",
        "meas ac gain_dc find gain at=100",
        "let gain_rel = gain - gain_dc",
        "meas ac fc_hz when gain_rel=-3.0103 fall=1",
        "print fc_hz",
    ]
    values = figures(session.step(commands))
    if "fc_hz" not in values:
        raise SimulationError(f"no -3 dB corner at code {code}")
    corner = values["fc_hz"] / 1e3
    print(f"code {code:2d}: corner {corner:.4f} kHz", file=sys.stderr)
    return corner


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
    print(f"restored the kit's tc1 and tc2 on {count} res_xhigh_po bodies at {temp:g} C", file=sys.stderr)
    return path


def search(folder, header, netlist):
    """Binary search at 27 C and 1.8 V, in one ngspice process."""
    deck = os.path.join(folder, "search.sp")
    with open(deck, "w") as handle:
        handle.write(trim_deck(header_at(header, TRIM_TEMP, TRIM_VDD), netlist))
    with Session(deck, folder, os.path.join(folder, "search.log")) as session:
        code, corner = successive_approximation(lambda c: corner_khz(session, c, TRIM_VDD))
    return code, corner


def held_corner(folder, header, netlist, code, vdd):
    deck = os.path.join(folder, "held.sp")
    with open(deck, "w") as handle:
        handle.write(trim_deck(open(header).read(), netlist))
    with Session(deck, folder, os.path.join(folder, "held.log")) as session:
        return corner_khz(session, code, vdd)


def distortion(folder, header, netlist, code, vdd):
    deck = os.path.join(folder, "thd.sp")
    with open(deck, "w") as handle:
        handle.write(thd_deck(open(header).read(), netlist, vdd))
    periods = 4
    stop = (periods + 2) / THD_FREQUENCY
    commands = [
        f"tran 1u {stop:g} 0 1u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata thd.txt v(in) v(filt)",
    ]
    with Session(deck, folder, os.path.join(folder, "thd.log")) as session:
        session.step(set_code(code, vdd))
        reference_na(session, FILTER_PROBE)
        session.step(commands)
    table = read_table(os.path.join(folder, "thd.txt"))
    return thd_db(table["time"], table["v(filt)"], THD_FREQUENCY, periods)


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

    def trimmed_code(self):
        """Search the code at 27 C and 1.8 V as the tester would, and print it."""
        self.restore = coefficient_dropped(self.folder, self.header)
        if self.restore:
            print("ngspice leaves out the res_xhigh_po body coefficient, so this bench restores it",
                  file=sys.stderr)
        print(f"searching the code at {TRIM_TEMP:g} C and {TRIM_VDD:g} V", file=sys.stderr)
        code, corner = search(self.folder, self.header,
                              netlist_at(self.folder, self.netlist, TRIM_TEMP, self.restore, self.res))
        print(f"code = {code}")
        print(f"fc27_khz = {corner:.4f}")
        return code, corner

    def held_netlist(self):
        """The cell netlist at the run's own temperature."""
        return netlist_at(self.folder, self.netlist, self.temp, self.restore, self.res)


def start_run(extra=()):
    """The run that signoff set up for this bench, or None and the exit status when it can't start."""
    try:
        return Run(extra), 0
    except KeyError as error:
        print(f"run this under signoff: {error} is not set", file=sys.stderr)
        return None, 2
    except (SimulationError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return None, 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=["trim", "thd"], default="trim")
    options = parser.parse_args(argv)

    run, status = start_run()
    if run is None:
        return status

    try:
        code, corner = run.trimmed_code()
        if options.bench == "trim":
            print(f"holding code {code} at {run.temp:g} C and {run.vdd:g} V", file=sys.stderr)
            corner_held = held_corner(run.folder, run.header, run.held_netlist(), code, run.vdd)
            print(f"fc_khz = {corner_held:.4f}")
            print(f"drift_pct = {100 * (corner_held / corner - 1):.2f}")
        else:
            print(f"distortion at code {code}, {run.temp:g} C and {run.vdd:g} V", file=sys.stderr)
            thd = distortion(run.folder, run.header, run.held_netlist(), code, run.vdd)
            print(f"thd_db = {thd:.2f}")
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
