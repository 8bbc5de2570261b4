#!/usr/bin/env python3
"""Supply events bench at the trimmed code"""

import argparse
import contextlib
import io
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import BIT_TIME, DATA_START, PATTERN, measure_decode  # noqa: E402
from run_setup import RECEIVER_PROBE, ROOT, check_receiver_rails, guard_nodeset, run_batch, run_bench, say  # noqa: E402
from spice import SimulationError, figures  # noqa: E402
from stimulus import CARRIER_HZ, CARRIER_STEP, COIL_RATIO, EDGE, key_pwl, pin_ties  # noqa: E402
from trim import trimmed_code  # noqa: E402
from waveform import (MeasurementError, column, guard_releases, level_letgo, lowest_release_supply,  # noqa: E402
                      read_table, release_error, runts, supply_false_wakes, supply_stretches, wake_pulses,
                      wakes_between)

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
BURST = (5.0e-3, 6.2e-3)
BURST_DIP = (5.55e-3, 0.8)
BURST_SETTLED = 0.5e-3
PATTERN_START = 7.0e-3
RAMP_SLOW = 10e-3
BROWNOUT_START = 10.5e-3
BROWNOUT_FALL = 1e-3
BROWNOUT_LENGTH = 100e-6
BROWNOUT_RETURN = 2e-3
BROWNOUT_FLOOR = 1.40
SHORTEST_PULSE = 100e-6
ENABLE = "v(xdut.xguard.en)"
LEVEL = "v(xdut.xguard.y)"


def step_level(vdd):
    """The supply 0.1 V away from vdd, toward the inside of the supply range."""
    level = vdd + STEP if vdd + STEP <= SUPPLY_HIGH + 1e-9 else vdd - STEP
    if not SUPPLY_LOW - 1e-9 <= level <= SUPPLY_HIGH + 1e-9:
        raise SimulationError(f"no 0.1 V step from {vdd:g} V stays inside the supply range")
    return level


def dip_points(start, floor, vdd):
    """Supply corners of one dip from vdd."""
    return [(start, vdd), (start + DIP_FALL, floor), (start + DIP_FALL + DIP_LENGTH, floor),
            (start + DIP_FALL + DIP_LENGTH + DIP_RETURN, vdd)]


def event_points(vdd):
    """Supply corners of the events run: a 1 us ramp, the three dips, the step there and back, and
    a dip inside the carrier burst."""
    points = [(0.0, 0.0), (1e-6, vdd)]
    for start, floor in DIPS:
        points += dip_points(start, floor, vdd)
    level = step_level(vdd)
    points += [(STEP_AWAY, vdd), (STEP_AWAY + STEP_EDGE, level), (STEP_BACK, level), (STEP_BACK + STEP_EDGE, vdd)]
    points += dip_points(*BURST_DIP, vdd)
    return points


def brownout_points(vdd):
    """Supply corners of the slow run: a 10 ms ramp, then a brown-out to just under the guard's level
    that comes back over 2 ms."""
    low = BROWNOUT_START + BROWNOUT_FALL
    back = low + BROWNOUT_LENGTH
    return [(0.0, 0.0), (RAMP_SLOW, vdd), (BROWNOUT_START, vdd), (low, BROWNOUT_FLOOR), (back, BROWNOUT_FLOOR),
            (back + BROWNOUT_RETURN, vdd)]


def burst_field(carrier, pattern, pattern_start):
    """The reader's field: a carrier burst, then the keyed pattern, through the reader tank."""
    start, stop = BURST
    burst = [(0.0, 0), (start, 0), (start + EDGE, 1), (stop, 1), (stop + EDGE, 0)]
    pattern_points = [float(word) for word in key_pwl(pattern, pattern_start).split()][2:]
    corners = " ".join(f"{time:.6g} {value}" for time, value in burst)
    corners += " " + " ".join(f"{value:.6g}" for value in pattern_points)
    return f"""vkey key 0 pwl({corners})
bemf emf 0 v = {carrier / COIL_RATIO:g} * v(key) * sin(2*3.14159265*{CARRIER_HZ:g}*time)
xtank vdd emf rfin vcm reader_tank"""


def supply_source(points):
    """Supply through 1 Ohm along PWL corners."""
    corners = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return f"""vsource supply 0 pwl({corners})
rsource supply vdd 1"""


# every run: name, supply corners, pattern start or None, length, largest time step, releases
def runs(vdd):
    record = PATTERN_START + (len(PATTERN) + 1) * BIT_TIME + 20e-6
    brownout_end = BROWNOUT_START + BROWNOUT_FALL + BROWNOUT_LENGTH + BROWNOUT_RETURN
    return [
        ("events", event_points(vdd), PATTERN_START, record, CARRIER_STEP, len(DIPS) + 2),
        ("ramp_100us", [(0.0, 0.0), (100e-6, vdd)], None, 1.5e-3, 0.5e-6, 1),
        ("ramp_10ms", brownout_points(vdd), None, brownout_end + 0.8e-3, 1e-6, 2),
    ]


def event_deck(header_text, netlist, code, points, pattern_start, stop, step, wave):
    field = burst_field(CARRIER, PATTERN, pattern_start) if pattern_start is not None else """vemf emf 0 dc 0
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
cload wake 0 10p

.control
set num_threads=1
save v(vdd) v(wake) v(rfin) v(vcm) {ENABLE} {LEVEL} {RECEIVER_PROBE}
tran {step:g} {stop:g} 0 {step:g}
let supply = v(vdd)
let wake = v(wake)
let rfin = v(rfin)
let vcm = v(vcm)
let enable = {ENABLE}
let level = {LEVEL}
let iref = {RECEIVER_PROBE}
set wr_singlescale
set wr_vecnames
wrdata {wave} supply wake rfin vcm enable level iref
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


def quiet_windows(time, pattern_start):
    """Windows with no field: up to the burst and from its end to the pattern, or the whole record."""
    if pattern_start is None:
        return [(None, time[-1])]
    return [(None, BURST[0]), (BURST[1] + BURST_SETTLED, pattern_start)]


def count_false_wakes(name, time, wake, supply, pattern_start):
    """Wake-ups in the record's windows with no field."""
    total = 0
    for start, stop in quiet_windows(time, pattern_start):
        if start is None:
            count, first = supply_false_wakes(time, wake, supply, WAKE_FROM, stop)
            say(f"{name}: {count} false wake-ups up to {stop * 1e3:g} ms"
                + (f", the first at {first * 1e6:.1f} us" if first else ""))
        else:
            count = wakes_between(time, wake, supply, WAKE_FROM, start, stop)
            say(f"{name}: {count} false wake-ups from {start * 1e3:g} to {stop * 1e3:g} ms")
        total += count
    return total


def judge_releases(name, table, releases_wanted):
    """The guard's releases in a record, which must be as many as the record's supply events."""
    time, supply = column(table, "time"), column(table, "supply")
    releases = guard_releases(time, column(table, "enable"), supply, WAKE_FROM)
    for when, level in releases:
        say(f"{name}: guard released at {when * 1e6:.1f} us with the supply at {level:.3f} V")
    if len(releases) != releases_wanted:
        raise MeasurementError(f"{name}: the guard released {len(releases)} times, not {releases_wanted}")
    return releases


def hold_after_ramp(table, releases):
    """Time from the level detector letting go to the guard's first release."""
    time, supply = column(table, "time"), column(table, "supply")
    release = releases[0][0]
    letgo = level_letgo(time, column(table, "level"), supply, WAKE_FROM, release)
    say(f"level detector let go at {letgo * 1e6:.1f} us with the supply at {np.interp(letgo, time, supply):.3f} V")
    return release - letgo


def report_level(name, table):
    """Say the supply at which the level detector asserts and lets go on the slow ramp."""
    time, supply = column(table, "time"), column(table, "supply")
    for rise, fall in supply_stretches(time, column(table, "level"), supply, WAKE_FROM):
        at = np.interp(rise, time, supply)
        edges = [f"asserted at {at:.3f} V"] if at > WAKE_FROM + 0.01 else []
        if fall is not None:
            edges.append(f"let go at {np.interp(fall, time, supply):.3f} V")
        say(f"{name}: level detector " + ", ".join(edges))


def count_runts(name, table):
    """Pulses of wake shorter than the shortest bit that a reader sends."""
    time, supply = column(table, "time"), column(table, "supply")
    lengths = wake_pulses(time, column(table, "wake"), supply, WAKE_FROM)
    count = runts(lengths, SHORTEST_PULSE)
    say(f"{name}: {len(lengths)} pulses of wake, {count} shorter than {SHORTEST_PULSE * 1e6:g} us")
    return count


def events_bench(run, only=None):
    code, _ = trimmed_code(run)
    netlist = run.held_netlist()
    header_text = open(run.header).read()
    wakes = 0
    short = 0
    releases = []
    vcm_error = 0.0
    for name, points, pattern_start, stop, step, releases_wanted in runs(run.vdd):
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
        check_receiver_rails(table, {"wake": "wake", "rfin": "rfin", "vcm": "vcm", "enable": "xdut.xguard.en",
                                     "level": "xdut.xguard.y"}, "supply")
        time, supply, wake = column(table, "time"), column(table, "supply"), column(table, "wake")

        wakes += count_false_wakes(name, time, wake, supply, pattern_start)
        short += count_runts(name, table)

        # A guard that never lets go shows no false wake, so each record must see one release
        # for each of its supply events.
        found = judge_releases(name, table, releases_wanted)
        releases += found
        if name == "ramp_10ms":
            report_level(name, table)
        if name == "ramp_100us":
            print(f"hold_us = {hold_after_ramp(table, found) * 1e6:.2f}")
        if pattern_start is not None:
            judge_pattern(table, run.vdd, pattern_start)

        # vcm against its settled share of the supply, at each release of the guard
        error, moments = release_error(time, column(table, "vcm"), column(table, "enable"), supply, WAKE_FROM)
        say(f"{name}: vcm within {error * 1e3:.3f} mV of its settled level at {len(moments)} releases")
        vcm_error = max(vcm_error, error)
    print(f"false_wakes = {wakes}")
    print(f"release_vdd_v = {lowest_release_supply(releases):.4f}")
    print(f"runts = {short}")
    print(f"vcm_error_mv = {vcm_error * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=[name for name, *_ in runs(1.8)], help="one run alone")
    options = parser.parse_args(argv)
    return run_bench(lambda run: events_bench(run, options.only))


if __name__ == "__main__":
    sys.exit(main())
