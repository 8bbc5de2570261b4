#!/usr/bin/env python3
"""Supply events bench at the trimmed code"""

import argparse
import contextlib
import io
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import BIT_TIME, DATA_START, PATTERN, measure_decode  # noqa: E402
from run_setup import RECEIVER_PROBE, ROOT, guard_nodeset, run_batch, run_bench, say  # noqa: E402
from spice import SimulationError, figures  # noqa: E402
from stimulus import keyed_field, pin_ties  # noqa: E402
from trim import trimmed_code  # noqa: E402
from waveform import MeasurementError, column, read_table, release_error, release_time, supply_false_wakes  # noqa: E402

CARRIER = 0.3
WAKE_FROM = 0.6
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98
STEP = 0.1
STEP_EDGE = 10e-6
DIP_FALL = 1e-6
DIP_LENGTH = 20e-6
DIP_RETURN = 10e-6
DIPS = ((1.0e-3, 0.0), (2.0e-3, 0.8), (3.0e-3, 1.2))
STEP_AWAY = 4.0e-3
STEP_BACK = 4.6e-3
PATTERN_START = 5.5e-3
SETTLED = 0.99
ENABLE = "v(xdut.xguard.en)"


def step_level(vdd):
    """The supply 0.1 V away from vdd, toward the inside of the supply range."""
    level = vdd + STEP if vdd + STEP <= SUPPLY_HIGH + 1e-9 else vdd - STEP
    if not SUPPLY_LOW - 1e-9 <= level <= SUPPLY_HIGH + 1e-9:
        raise SimulationError(f"no 0.1 V step from {vdd:g} V stays inside the supply range")
    return level


def event_points(vdd):
    """Supply corners of the events run: a 1 us ramp, the three dips and the step there and back."""
    points = [(0.0, 0.0), (1e-6, vdd)]
    for start, floor in DIPS:
        points += [(start, vdd), (start + DIP_FALL, floor), (start + DIP_FALL + DIP_LENGTH, floor),
                   (start + DIP_FALL + DIP_LENGTH + DIP_RETURN, vdd)]
    level = step_level(vdd)
    points += [(STEP_AWAY, vdd), (STEP_AWAY + STEP_EDGE, level), (STEP_BACK, level), (STEP_BACK + STEP_EDGE, vdd)]
    return points


def supply_source(points):
    """Supply through 1 Ohm along PWL corners."""
    corners = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return f"""vsource supply 0 pwl({corners})
rsource supply vdd 1"""


# every run: name, supply corners, pattern start or None, length, largest time step
def runs(vdd):
    record = PATTERN_START + (len(PATTERN) + 1) * BIT_TIME + 20e-6
    return [
        ("events", event_points(vdd), PATTERN_START, record, 0.2e-6),
        ("ramp_100us", [(0.0, 0.0), (100e-6, vdd)], None, 1.5e-3, 0.5e-6),
        ("ramp_10ms", [(0.0, 0.0), (10e-3, vdd)], None, 11.5e-3, 1e-6),
    ]


def event_deck(header_text, netlist, code, points, pattern_start, stop, step, wave):
    field = keyed_field(CARRIER, PATTERN, pattern_start) if pattern_start is not None else """vemf emf 0 dc 0
xtank vdd emf rfin vcm reader_tank"""
    return f"""* supply events at code {code}
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
.include {ROOT}/benches/reader_tank.sp

* supply events
{supply_source(points)}

* static trim pins
{pin_ties(code)}

* field
{field}

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
{guard_nodeset("xdut.xguard", 0)}
.nodeset v(xdut.xdetector.drain)=0
cload wake 0 10p

.control
set num_threads=1
save v(vdd) v(wake) v(rfin) v(vcm) {ENABLE} {RECEIVER_PROBE}
tran {step:g} {stop:g} 0 {step:g}
let supply = v(vdd)
let wake = v(wake)
let rfin = v(rfin)
let vcm = v(vcm)
let enable = {ENABLE}
let iref = {RECEIVER_PROBE}
set wr_singlescale
set wr_vecnames
wrdata {wave} supply wake rfin vcm enable iref
.endc
.end
"""


def shifted(table, offset):
    """The table with its time axis moved back by offset."""
    moved = dict(table)
    moved["time"] = column(table, "time") - offset
    return moved


def judge_pattern(table, vdd, pattern_start):
    """The pattern's figures by the decode measurement, its no-field count renamed."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        measure_decode(shifted(table, pattern_start - DATA_START), vdd, PATTERN)
    values = figures(buffer.getvalue())
    for line in buffer.getvalue().splitlines():
        if "=" not in line:
            say(line)
    for name in ("bit_errors", "rise_us", "fall_us", "margin_us", "pin_peak_v"):
        if name not in values:
            raise MeasurementError(f"the decode measurement printed no {name}")
        print(f"{name} = {values[name]:g}")
    return values


def events_bench(run, only=None):
    code, _ = trimmed_code(run)
    netlist = run.held_netlist()
    header_text = open(run.header).read()
    wakes = 0
    vcm_error = 0.0
    for name, points, pattern_start, stop, step in runs(run.vdd):
        if only and name != only:
            continue
        say(f"{name}: code {code}, {run.temp:g} C and {run.vdd:g} V, {stop * 1e3:g} ms")
        wave = f"{name}.txt"
        path = os.path.join(run.folder, wave)
        if os.path.exists(path):
            os.remove(path)
        deck = os.path.join(run.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(event_deck(header_text, netlist, code, points, pattern_start, stop, step, wave))
        run_batch(deck, run.folder, f"{name}.log")
        table = read_table(path)
        time, supply, wake = column(table, "time"), column(table, "supply"), column(table, "wake")

        # count wake-ups with no field, up to the pattern where there is one
        quiet_end = pattern_start if pattern_start is not None else time[-1]
        count, first = supply_false_wakes(time, wake, supply, WAKE_FROM, quiet_end)
        say(f"{name}: {count} false wake-ups" + (f", the first at {first * 1e6:.1f} us" if first else ""))
        wakes += count

        # A guard that never lets go shows no false wake, so each record without the pattern
        # must see the release.
        if pattern_start is None:
            back = min(SUPPLY_LOW, SETTLED * run.vdd)
            ramp_end, release = release_time(time, column(table, "enable"), supply, WAKE_FROM, back)
            say(f"{name}: supply in range at {ramp_end * 1e6:.1f} us, guard released at {release * 1e6:.1f} us")
            if name == "ramp_100us":
                print(f"hold_us = {(release - ramp_end) * 1e6:.2f}")
        if pattern_start is not None:
            judge_pattern(table, run.vdd, pattern_start)

        # vcm against its settled share of the supply, at each release of the guard
        error, moments = release_error(time, column(table, "vcm"), column(table, "enable"), supply, WAKE_FROM)
        say(f"{name}: vcm within {error * 1e3:.3f} mV of its settled level at {len(moments)} releases")
        vcm_error = max(vcm_error, error)
    print(f"false_wakes = {wakes}")
    print(f"vcm_error_mv = {vcm_error * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=[name for name, *_ in runs(1.8)], help="one run alone")
    options = parser.parse_args(argv)
    return run_bench(lambda run: events_bench(run, options.only))


if __name__ == "__main__":
    sys.exit(main())
