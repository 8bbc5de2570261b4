#!/usr/bin/env python3
"""Tester's trim through rfin and wake"""

import argparse
import contextlib
import io
import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spice import Session, SimulationError  # noqa: E402
from run_setup import (RECEIVER_PROBE, ROOT, header_at, netlist_at, reference_na, start_run,  # noqa: E402
                       string_nodeset)
from trim import (BITS, TARGET_KHZ, TOP_CODE, TRIM_TEMP, TRIM_VDD, corner_khz, set_code,  # noqa: E402
                  trim_deck, trim_sources, trimmed_code)
from waveform import MeasurementError, column, crossings, read_table  # noqa: E402

SOURCE_OHMS = 50
START_CODE = 16
LOW_FREQUENCY = 200.0
TEST_FREQUENCY = TARGET_KHZ * 1e3
# toggling amplitude at 4 kHz over that at 200 Hz at a 4 kHz corner, from make pin-ratio at tt
RATIO = 1.687
HELD_TEMPS = (0.0, 70.0)
HELD_SUPPLIES = (1.62, 1.98)

# DC ramp, in volts above vcm and volts per second
RAMP_BOTTOM = 0.020
RAMP_TOP = 0.180
COARSE_RATE = 10.0
COARSE_STEP = 20e-6
FINE_RATE = 0.5
FINE_WINDOW = 0.003
FINE_STEP_VOLTS = 10e-6
APPROACH = 2e-3
DWELL = 1e-3
RAMP_TOLERANCE = 0.02

# amplitude bisection, as fractions of the half-width and of a200
BISECTION_LIMITS = (0.5, 1.5)
BISECTION_STEPS = 10
RECHECK_LIMITS = (0.95, 1.05)
RECHECK_STEPS = 7

# 4 kHz bisection of the ratio characterisation, as multiples of a200
RATIO_LIMITS = (1.0, 2.5)
RATIO_STEPS = 12

# sine runs, in periods of the test tone
SETTLE_PERIODS = {LOW_FREQUENCY: 1.0, TEST_FREQUENCY: 4.0}
JUDGE_PERIODS = 2.5
POINTS_PER_PERIOD = 200
MIN_EDGES = 2

WAVE = "pin_wave.txt"


def ramp_trips(time, rfin, wake, vdd, rise_window, fall_window):
    """Levels of rfin at the one rising and the one falling edge of wake.

    Each edge must fall inside its own window, and wake may have no other edge.
    """
    edges = crossings(time, wake, vdd / 2)
    rises = [when for when, direction in edges if direction > 0]
    falls = [when for when, direction in edges if direction < 0]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasurementError(f"wake has {len(rises)} rising and {len(falls)} falling edges on the ramp, "
                               "not one each")
    rise, fall = rises[0], falls[0]
    if not rise_window[0] <= rise <= rise_window[1]:
        raise MeasurementError(f"wake rose at {rise * 1e3:.3f} ms, outside the up ramp")
    if not fall_window[0] <= fall <= fall_window[1]:
        raise MeasurementError(f"wake fell at {fall * 1e3:.3f} ms, outside the down ramp")
    high = float(np.interp(rise, time, rfin))
    low = float(np.interp(fall, time, rfin))
    if high <= low:
        raise MeasurementError(f"wake rose at {high * 1e3:.3f} mV, not above its fall at {low * 1e3:.3f} mV")
    return high, low


def toggles(time, wake, vdd, start, stop):
    """Whether wake toggles between start and stop: at least two rising and two falling edges."""
    if len(time) < 2 or time[0] > start or time[-1] < stop - 1e-9 * stop:
        raise MeasurementError(f"the record does not cover {start * 1e3:g} to {stop * 1e3:g} ms")
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise MeasurementError("too few points in the judged periods")
    if wake[window].min() < -0.25 * vdd or wake[window].max() > 1.25 * vdd:
        raise MeasurementError("wake leaves the supply range")
    edges = [direction for when, direction in crossings(time, wake, vdd / 2) if start <= when <= stop]
    return edges.count(1) >= MIN_EDGES and edges.count(-1) >= MIN_EDGES


def bisect(toggles_at, low, high, steps):
    """Smallest amplitude between low and high that toggles wake, to (high - low) / 2**steps.

    Returns the lowest amplitude seen to toggle.
    """
    if not 0 < low < high:
        raise MeasurementError(f"bad bisection limits {low:g} and {high:g}")
    if toggles_at(low):
        raise MeasurementError(f"wake already toggles at the lower limit {low * 1e3:.4f} mV")
    if not toggles_at(high):
        raise MeasurementError(f"wake does not toggle at the upper limit {high * 1e3:.4f} mV")
    for _ in range(steps):
        middle = (low + high) / 2
        if toggles_at(middle):
            high = middle
        else:
            low = middle
    return high


def bit_search(corner_above, bits=BITS):
    """Largest code whose corner lies below the target, one go/no-go test a bit from the MSB."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if not corner_above(trial):
            code = trial
    return code


def nearer_amplitude(code, a200):
    """4 kHz amplitude that toggles wake at code + 1 only if its corner lies over half a step above."""
    return RATIO * a200 / (1 + 1 / (2 * (16 + code)))


def nearer_code(code, far_above, top=TOP_CODE):
    """code, or code + 1 unless far_above(code + 1) finds its corner over half a step above."""
    if code >= top:
        return top
    return code if far_above(code + 1) else code + 1


def bracketing_codes(corner_of, start, target=TARGET_KHZ, top=TOP_CODE):
    """Adjacent codes whose corners lie at or below and above target, walking from start.

    corner_of(code) returns the corner in kHz.
    """
    code = start
    if not 0 <= code <= top:
        raise MeasurementError(f"start code {code} lies outside 0 to {top}")
    if corner_of(code) <= target:
        while code < top and corner_of(code + 1) <= target:
            code += 1
        if code == top:
            raise MeasurementError(f"every code up to {top} has its corner at or below {target:g} kHz")
        return code, code + 1
    while code > 0 and corner_of(code - 1) > target:
        code -= 1
    if code == 0:
        raise MeasurementError(f"every code down to 0 has its corner above {target:g} kHz")
    return code - 1, code


def interpolated_ratio(points, target=TARGET_KHZ):
    """Ratio at target, linear in corner frequency between two (corner kHz, ratio) points."""
    try:
        (first_corner, first_ratio), (second_corner, second_ratio) = [
            (float(corner), float(ratio)) for corner, ratio in points]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"need two (corner, ratio) points, not {points!r}") from error
    values = (first_corner, first_ratio, second_corner, second_ratio)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"corners and ratios must be positive and finite, not {values}")
    if not min(first_corner, second_corner) <= target <= max(first_corner, second_corner) \
            or first_corner == second_corner:
        raise MeasurementError(f"corners {first_corner:g} and {second_corner:g} kHz do not bracket "
                               f"{target:g} kHz")
    fraction = (target - first_corner) / (second_corner - first_corner)
    return first_ratio + fraction * (second_ratio - first_ratio)


def pin_deck(header_text, netlist, vdd):
    return f"""* tester's trim through rfin and wake
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
vsupply vdd 0 {{vdd}}
{trim_sources()}

* tester sources, no tank on the part
vmid middrive 0 dc {vdd / 2:.6g}
rmid middrive vcm {SOURCE_OHMS}
vramp rfdrive rfsine pwl(0 0 1 0)
vsine rfsine 0 dc 0 sin(0 0 {LOW_FREQUENCY:g})
rrfin rfdrive rfin {SOURCE_OHMS}

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
cwake wake 0 10p
{string_nodeset("xdut.xreference")}
.end
"""


class Tester:
    """The tester's steps on one receiver, in one ngspice process."""

    def __init__(self, session, folder, vdd):
        self.session = session
        self.folder = folder
        self.vdd = vdd
        self.middle = vdd / 2
        self.code = None
        self.centre = None
        self.a200 = None
        session.step(["save v(rfin) v(wake)", "set wr_singlescale", "set wr_vecnames"])

    def select_code(self, code):
        if code != self.code:
            self.session.step(set_code(code, self.vdd))
            reference_na(self.session, RECEIVER_PROBE)
            self.code = code

    def run(self, source, stop, step):
        """Run a transient with the given source settings and return its wake record."""
        path = os.path.join(self.folder, WAVE)
        if os.path.exists(path):
            os.remove(path)
        self.session.step(source + [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {WAVE} v(rfin) v(wake)"])
        table = read_table(path)
        return column(table, "time"), column(table, "v(rfin)"), column(table, "v(wake)")

    def ramp(self, points, step, rise_window, fall_window):
        times = [time for time, _ in points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise MeasurementError("ramp times must rise")
        vector = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
        source = [f"alter @vramp[pwl] = [ {vector} ]", f"alter @vsine[sin] = [ 0 0 {LOW_FREQUENCY:g} ]"]
        time, rfin, wake = self.run(source, points[-1][0], step)
        return ramp_trips(time, rfin, wake, self.vdd, rise_window, fall_window)

    def coarse_ramp(self):
        bottom, top = self.middle + RAMP_BOTTOM, self.middle + RAMP_TOP
        turn = DWELL + (top - bottom) / COARSE_RATE
        stop = turn + (top - bottom) / COARSE_RATE
        points = [(0, bottom), (DWELL, bottom), (turn, top), (stop, bottom)]
        return self.ramp(points, COARSE_STEP, (DWELL, turn), (turn, stop))

    def fine_ramp(self, rough_high, rough_low, rate):
        """Fast to each rough trip, then slowly across a window around it."""
        slow = 2 * FINE_WINDOW / rate
        points = [(0, self.middle + RAMP_BOTTOM)]

        # approach and cross the rising trip
        time = APPROACH
        points.append((time, rough_high - FINE_WINDOW))
        time += DWELL
        points.append((time, rough_high - FINE_WINDOW))
        rise_window = (time, time + slow)
        time += slow
        points.append((time, rough_high + FINE_WINDOW))

        # approach and cross the falling trip
        time += APPROACH
        points.append((time, rough_low + FINE_WINDOW))
        time += DWELL
        points.append((time, rough_low + FINE_WINDOW))
        fall_window = (time, time + slow)
        time += slow
        points.append((time, rough_low - FINE_WINDOW))
        return self.ramp(points, FINE_STEP_VOLTS / rate, rise_window, fall_window)

    def window(self):
        """Centre and half-width of the hysteresis window referred to rfin."""
        self.select_code(START_CODE)
        rough_high, rough_low = self.coarse_ramp()
        print(f"coarse ramp at {COARSE_RATE:g} mV/ms: wake rises at {1e3 * rough_high:.3f} mV "
              f"and falls at {1e3 * rough_low:.3f} mV", file=sys.stderr)

        readings = []
        for rate in (FINE_RATE, FINE_RATE / 2):
            high, low = self.fine_ramp(rough_high, rough_low, rate)
            centre, half_width = (high + low) / 2, (high - low) / 2
            print(f"fine ramp at {rate:g} mV/ms: centre {1e3 * centre:.4f} mV, "
                  f"half-width {1e3 * half_width:.4f} mV", file=sys.stderr)
            readings.append((centre, half_width))

        # check the rate halving
        (centre, half_width), (slower_centre, slower_half_width) = readings
        moved_centre = slower_centre - centre
        moved_width = slower_half_width - half_width
        print(f"halving the ramp rate moves the centre by {1e6 * moved_centre:+.1f} uV "
              f"and the half-width by {1e6 * moved_width:+.1f} uV", file=sys.stderr)
        if max(abs(moved_centre), abs(moved_width)) > RAMP_TOLERANCE * half_width:
            raise MeasurementError("the window reading depends on the ramp rate")
        return centre, half_width

    def sine_toggles(self, code, frequency, amplitude):
        self.select_code(code)
        period = 1 / frequency
        settle = SETTLE_PERIODS[frequency] * period
        stop = settle + JUDGE_PERIODS * period
        source = ["alter @vramp[pwl] = [ 0 0 1 0 ]",
                  f"alter @vsine[sin] = [ {self.centre:.9g} {amplitude:.9g} {frequency:g} ]"]
        time, _, wake = self.run(source, stop, period / POINTS_PER_PERIOD)
        return toggles(time, wake, self.vdd, settle, stop)

    def threshold(self, code, frequency, limits, steps):
        """Smallest amplitude that toggles wake at a code and frequency, by bisection between two amplitudes."""
        def toggles_at(amplitude):
            result = self.sine_toggles(code, frequency, amplitude)
            print(f"  code {code:2d}, {frequency:g} Hz at {1e3 * amplitude:.4f} mV: "
                  f"{'toggles' if result else 'still'}", file=sys.stderr)
            return result

        print(f"bisecting the {frequency:g} Hz threshold at code {code} between {1e3 * limits[0]:.4f} and "
              f"{1e3 * limits[1]:.4f} mV in {steps} steps", file=sys.stderr)
        return bisect(toggles_at, limits[0], limits[1], steps)

    def low_tone(self, code, limits, steps):
        return self.threshold(code, LOW_FREQUENCY, limits, steps)

    def test_tone(self, code, amplitude):
        result = self.sine_toggles(code, TEST_FREQUENCY, amplitude)
        verdict = "toggles, corner above" if result else "still, corner below"
        print(f"code {code:2d}, {TEST_FREQUENCY:g} Hz at {1e3 * amplitude:.4f} mV: {verdict} "
              f"{TARGET_KHZ:g} kHz", file=sys.stderr)
        return result

    def test_threshold(self, code, a200):
        limits = tuple(fraction * a200 for fraction in RATIO_LIMITS)
        return self.threshold(code, TEST_FREQUENCY, limits, RATIO_STEPS)

    def measure_window(self):
        self.centre, half_width = self.window()
        print(f"window centre {1e3 * self.centre:.4f} mV ({1e3 * (self.centre - self.middle):.4f} mV above vcm), "
              f"half-width {1e3 * half_width:.4f} mV", file=sys.stderr)
        return half_width

    def characterise(self, codes):
        """a200 and a4k at each code, with the window read as the trim reads it."""
        half_width = self.measure_window()
        limits = tuple(fraction * half_width for fraction in BISECTION_LIMITS)
        amplitudes = {}
        for code in codes:
            a200 = self.low_tone(code, limits, BISECTION_STEPS)
            a4k = self.test_threshold(code, a200)
            print(f"code {code}: a200 {1e3 * a200:.4f} mV, a4k {1e3 * a4k:.4f} mV, ratio {a4k / a200:.4f}",
                  file=sys.stderr)
            amplitudes[code] = a200, a4k
        return amplitudes

    def trim(self):
        half_width = self.measure_window()

        # measure a200 at the start code
        limits = tuple(fraction * half_width for fraction in BISECTION_LIMITS)
        a200 = self.low_tone(START_CODE, limits, BISECTION_STEPS)
        print(f"a200 {1e3 * a200:.4f} mV at code {START_CODE}", file=sys.stderr)
        self.a200 = a200

        # test one bit at a time from the MSB
        code = bit_search(lambda trial: self.test_tone(trial, RATIO * a200))
        print(f"largest code below {TARGET_KHZ:g} kHz: {code}", file=sys.stderr)

        # pick the nearer code with a sixth test on code + 1
        def far_above(next_code):
            # Measure a200 again here. The filter offset moves the window by about 1 % of a200 across
            # the codes, which is close to half a code step.
            recheck = tuple(fraction * a200 for fraction in RECHECK_LIMITS)
            next_a200 = self.low_tone(next_code, recheck, RECHECK_STEPS)
            print(f"a200 {1e3 * next_a200:.4f} mV at code {next_code}", file=sys.stderr)
            return self.test_tone(next_code, nearer_amplitude(code, next_a200))

        return nearer_code(code, far_above)


@contextlib.contextmanager
def tester_session(run):
    """A Tester on the receiver at 27 C and 1.8 V."""
    netlist = netlist_at(run.folder, run.netlist, TRIM_TEMP, run.restore, run.res)
    deck = os.path.join(run.folder, "pin_trim.sp")
    with open(deck, "w") as handle:
        handle.write(pin_deck(header_at(run.header, TRIM_TEMP, TRIM_VDD), netlist, TRIM_VDD))
    with Session(deck, run.folder, os.path.join(run.folder, "pin_trim.log")) as session:
        yield Tester(session, run.folder, TRIM_VDD)


@contextlib.contextmanager
def corner_session(run):
    """An AC session on the receiver at 27 C and 1.8 V."""
    netlist = netlist_at(run.folder, run.netlist, TRIM_TEMP, run.restore, run.res)
    deck = os.path.join(run.folder, "pin_corner.sp")
    with open(deck, "w") as handle:
        handle.write(trim_deck(header_at(run.header, TRIM_TEMP, TRIM_VDD), netlist))
    with Session(deck, run.folder, os.path.join(run.folder, "pin_corner.log")) as session:
        yield session


def pin_search(run):
    with tester_session(run) as tester:
        return tester.trim(), tester.a200


def trim_corner(run, code):
    """Corner from env to filt at the code, at 27 C and 1.8 V."""
    with corner_session(run) as session:
        return corner_khz(session, code, TRIM_VDD)


def ratio_characterisation(run, ac_code):
    """a200, a4k and their ratio at the two codes whose corners bracket the target."""
    corners = {}
    with corner_session(run) as session:
        def corner_of(code):
            if code not in corners:
                corners[code] = corner_khz(session, code, TRIM_VDD)
            return corners[code]

        below, above = bracketing_codes(corner_of, ac_code)
    print(f"codes {below} and {above} bracket {TARGET_KHZ:g} kHz at {corners[below]:.4f} and "
          f"{corners[above]:.4f} kHz", file=sys.stderr)

    with tester_session(run) as tester:
        amplitudes = tester.characterise((below, above))
    rows = {"below": (below, corners[below], *amplitudes[below]),
            "above": (above, corners[above], *amplitudes[above])}
    ratio = interpolated_ratio([(corner, a4k / a200) for _, corner, a200, a4k in rows.values()])
    return rows, ratio


def held_corners(run, code):
    """Corner at the code over temperature and supply, one ngspice process a temperature."""
    corners = {}
    for temp in HELD_TEMPS:
        netlist = netlist_at(run.folder, run.netlist, temp, run.restore, run.res)
        deck = os.path.join(run.folder, f"pin_held_{temp:g}C.sp")
        with open(deck, "w") as handle:
            handle.write(trim_deck(header_at(run.header, temp, HELD_SUPPLIES[0]), netlist))
        with Session(deck, run.folder, os.path.join(run.folder, f"pin_held_{temp:g}C.log")) as session:
            for vdd in HELD_SUPPLIES:
                print(f"holding code {code} at {temp:g} C and {vdd:g} V", file=sys.stderr)
                session.step([f"alter vsupply dc={vdd:g}"])
                corners[temp, vdd] = corner_khz(session, code, vdd)
    return corners


def held_name(temp, vdd):
    volts = f"{vdd:.2f}".replace(".", "v")
    return f"fc_{temp:g}c_{volts}_khz"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ac_search(run):
    """The AC search's code, with its figures kept off the bench's own."""
    with contextlib.redirect_stdout(io.StringIO()):
        ac_code, ac_corner = trimmed_code(run)
    print(f"AC search: code {ac_code}, corner {ac_corner:.4f} kHz", file=sys.stderr)
    return ac_code


def ratio_bench(run):
    try:
        ac_code = ac_search(run)
        print(f"characterising the 4 kHz to 200 Hz toggling ratio at {TRIM_TEMP:g} C and {TRIM_VDD:g} V",
              file=sys.stderr)
        rows, ratio = ratio_characterisation(run, ac_code)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    for side, (code, corner, a200, a4k) in rows.items():
        print(f"code_{side} = {code}")
        print(f"fc_{side}_khz = {corner:.4f}")
        print(f"a200_{side}_mv = {1e3 * a200:.4f}")
        print(f"a4k_{side}_mv = {1e3 * a4k:.4f}")
        print(f"ratio_{side} = {a4k / a200:.5f}")
    print(f"ratio = {ratio:#.4g}")
    print(f"cpu time {cpu_seconds():.1f} s", file=sys.stderr)
    return 0


def trim_bench(run):
    try:
        ac_code = ac_search(run)
        print(f"tester's trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V through rfin and wake", file=sys.stderr)
        code, a200 = pin_search(run)
        print(f"pin code {code}, AC code {ac_code}", file=sys.stderr)

        corner = trim_corner(run, code)
        held = held_corners(run, code)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"ac_code = {ac_code}")
    print(f"a200_mv = {1e3 * a200:.4f}")
    print(f"code_error = {abs(code - ac_code)}")
    print(f"fc_khz = {corner:.4f}")
    for (temp, vdd), value in held.items():
        print(f"{held_name(temp, vdd)} = {value:.4f}")
    print(f"fc_held_min_khz = {min(held.values()):.4f}")
    print(f"fc_held_max_khz = {max(held.values()):.4f}")
    print(f"cpu time {cpu_seconds():.1f} s", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterise", action="store_true",
                        help="measure the 4 kHz to 200 Hz toggling ratio at a 4 kHz corner")
    options = parser.parse_args(argv)

    run, status = start_run()
    if run is None:
        return status
    return ratio_bench(run) if options.characterise else trim_bench(run)


if __name__ == "__main__":
    sys.exit(main())
