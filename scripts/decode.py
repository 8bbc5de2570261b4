#!/usr/bin/env python3
"""Decode bench at the trimmed code"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import BIT_TIME, DATA_START, PATTERN, measure_decode  # noqa: E402
from run_setup import ROOT, guard_nodeset, run_batch, run_bench, say  # noqa: E402
from stimulus import keyed_field, pin_ties, supply_ramp  # noqa: E402
from trim import trimmed_code  # noqa: E402
from waveform import read_table  # noqa: E402

RECORD = DATA_START + (len(PATTERN) + 1) * BIT_TIME + 20e-6
PROBE = "@m.xdut.xreference.xm5.msky130_fd_pr__pfet_01v8[id]"


def decode_deck(header_text, netlist, code, carrier, tune=1.0):
    return f"""* decode at code {code}, {carrier:g} V carrier, tuning capacitor x{tune:g}
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
.include {ROOT}/benches/reader_tank.sp

* supply ramp
{supply_ramp()}

* static trim pins
{pin_ties(code)}

* keyed field
{keyed_field(carrier, tune=tune)}

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
{guard_nodeset("xdut.xguard", 0)}
.nodeset v(xdut.xdetector.drain)=0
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


def decode_bench(run):
    carrier = run.values["carrier"]
    # tolerance runs detune the tank by scaling its capacitor
    tune = float(os.environ.get("SIGNOFF_TUNE", "1"))

    code, _ = trimmed_code(run)

    # run the pattern at the corner's own supply and temperature
    say(f"decoding at code {code}, {carrier:g} V carrier, tank x{tune:g}, {run.temp:g} C and {run.vdd:g} V")
    deck = os.path.join(run.folder, "decode.sp")
    with open(deck, "w") as handle:
        handle.write(decode_deck(open(run.header).read(), run.held_netlist(), code, carrier, tune))
    wave = os.path.join(run.folder, "decode.txt")
    if os.path.exists(wave):
        os.remove(wave)
    run_batch(deck, run.folder, "decode.log")
    measure_decode(read_table(wave), run.vdd, PATTERN)


def main():
    return run_bench(decode_bench, extra=["carrier"])


if __name__ == "__main__":
    sys.exit(main())
