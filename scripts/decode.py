#!/usr/bin/env python3
"""Decode bench at the trimmed code"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import BIT_TIME, DATA_START, PATTERN, measure_decode  # noqa: E402
from spice import SimulationError  # noqa: E402
from trim import BITS, ROOT, start_run  # noqa: E402
from waveform import MeasurementError, read_table  # noqa: E402

EDGE = 2e-6
RAMP = 100e-6
CARRIER_HZ = 125e3
COIL_RATIO = 20
RECORD = DATA_START + len(PATTERN) * BIT_TIME + 100e-6
PROBE = "@m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]"


def key_pwl(pattern=PATTERN, start=DATA_START, bit_time=BIT_TIME, edge=EDGE):
    """PWL points of the keying envelope, 0 or 1, with edges of the given length."""
    points = [(0.0, 0)]
    level = 0
    for index, bit in enumerate(pattern):
        wanted = int(bit)
        if wanted != level:
            when = start + index * bit_time
            points += [(when, level), (when + edge, wanted)]
            level = wanted
    if level:
        when = start + len(pattern) * bit_time
        points += [(when, 1), (when + edge, 0)]
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def pin_ties(code):
    """Trim pins tied through 1 k to vdd or vss for a code."""
    return "\n".join(f"rtrim{bit} {'vdd' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in range(BITS))


def decode_deck(header_text, netlist, code, carrier):
    return f"""* decode at code {code}, {carrier:g} V carrier
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
.include {ROOT}/benches/reader_tank.sp

* supply ramp
vsource supply 0 pwl(0 0 {RAMP:g} {{vdd}})
rsource supply vdd 1

* static trim pins
{pin_ties(code)}

* keyed field
vkey key 0 pwl({key_pwl()})
bemf emf 0 v = {carrier / COIL_RATIO:g} * v(key) * sin(2*3.14159265*{CARRIER_HZ:g}*time)
xtank vdd emf rfin vcm reader_tank

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
cload wake 0 10p

.control
set num_threads=1
save v(wake) v(rfin) v(vcm) {PROBE}
tran 0.2u {RECORD:g} 0 0.2u
let wake = v(wake)
let rfin = v(rfin)
let vcm = v(vcm)
let iref = {PROBE}
set wr_singlescale
set wr_vecnames
wrdata decode.txt wake rfin vcm iref
.endc
.end
"""


def main():
    run, status = start_run(extra=["carrier"])
    if run is None:
        return status
    carrier = run.values["carrier"]

    try:
        code, _ = run.trimmed_code()

        # run the pattern at the corner's own supply and temperature
        print(f"decoding at code {code}, {carrier:g} V carrier, {run.temp:g} C and {run.vdd:g} V",
              file=sys.stderr)
        deck = os.path.join(run.folder, "decode.sp")
        with open(deck, "w") as handle:
            handle.write(decode_deck(open(run.header).read(), run.held_netlist(), code, carrier))
        wave = os.path.join(run.folder, "decode.txt")
        if os.path.exists(wave):
            os.remove(wave)
        with open(os.path.join(run.folder, "decode.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=run.folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode}; see decode.log")
        measure_decode(read_table(wave), run.vdd)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
