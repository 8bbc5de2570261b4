#!/usr/bin/env python3
"""Filter corner trim bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from run_setup import (RECEIVER_PROBE, ROOT, guard_nodeset, header_at, reference_na, run_bench,  # noqa: E402
                       say, string_nodeset)
from spice import Session, SimulationError, figures  # noqa: E402

TARGET_KHZ = 4.0
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
BITS = 5
TOP_CODE = 2 ** BITS - 1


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
{guard_nodeset("xdut.xguard")}
.end
"""


def trim_sources():
    lines = []
    for bit in range(BITS):
        lines.append(f"vtrim{bit} tdrive{bit} 0 dc 0")
        lines.append(f"rtrim{bit} tdrive{bit} trim{bit} 1k")
    return "\n".join(lines)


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
    say(f"code {code:2d}: corner {corner:.4f} kHz")
    return corner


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


def trimmed_code(run):
    """Search the code at 27 C and 1.8 V as the tester would, and print it."""
    run.check_coefficient()
    say(f"searching the code at {TRIM_TEMP:g} C and {TRIM_VDD:g} V")
    code, corner = search(run.folder, run.header, run.netlist_at(TRIM_TEMP))
    print(f"code = {code}")
    print(f"fc27_khz = {corner:.4f}")
    return code, corner


def trim_bench(run):
    code, corner = trimmed_code(run)
    say(f"holding code {code} at {run.temp:g} C and {run.vdd:g} V")
    corner_held = held_corner(run.folder, run.header, run.held_netlist(), code, run.vdd)
    print(f"fc_khz = {corner_held:.4f}")
    print(f"drift_pct = {100 * (corner_held / corner - 1):.2f}")


def main():
    return run_bench(trim_bench)


if __name__ == "__main__":
    sys.exit(main())
