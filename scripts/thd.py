#!/usr/bin/env python3
"""Filter distortion bench at the trimmed code"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from run_setup import (FILTER_PROBE, ROOT, check_block_rails, guard_nodeset, reference_na, run_bench, say,  # noqa: E402
                       string_nodeset)
from spice import Session  # noqa: E402
from trim import set_code, trim_sources, trimmed_code  # noqa: E402
from waveform import read_table, thd_db  # noqa: E402

THD_FREQUENCY = 500.0
THD_AMPLITUDE = 0.4


def thd_deck(header_text, netlist, vdd):
    centre = (0.45 + vdd - 0.3) / 2
    return f"""* filter distortion at the trimmed code
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
vsupply vdd 0 {{vdd}}
{trim_sources()}

* blocks in the order of lfwake, so that a mismatch sample draws the same devices as the search
xreference vdd 0 iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference
xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllim iref_lim iref_lim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 iref_dac ibias trim0 trim1 trim2 trim3 trim4 trim_dac
xdetector vdd 0 vcm vcm iref_det envdummy thrdummy envelope_detector
xfilter vdd 0 in filt ibias gmc_lowpass
xcomparator vdd 0 filt thr iref_cmp data hysteresis_comparator
xguard vdd 0 iref_grd data wake wake_guard

vthr thrsrc 0 dc {centre:.4f}
rthr thrsrc thr 1meg
vcm vcm 0 dc {{vdd/2}}
cwake wake 0 10p
vsine src 0 dc {centre:.4f} sin({centre:.4f} {THD_AMPLITUDE} {THD_FREQUENCY:g})
rsource src in 10k
{string_nodeset("xreference")}
{guard_nodeset("xguard")}
.end
"""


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
    check_block_rails(table, {"v(in)": "in", "v(filt)": "filt"}, vdd)
    return thd_db(table["time"], table["v(filt)"], THD_FREQUENCY, periods)


def thd_bench(run):
    code, _ = trimmed_code(run)
    say(f"distortion at code {code}, {run.temp:g} C and {run.vdd:g} V")
    thd = distortion(run.folder, run.header, run.held_netlist(), code, run.vdd)
    print(f"thd_db = {thd:.2f}")


def main():
    return run_bench(thd_bench)


if __name__ == "__main__":
    sys.exit(main())
