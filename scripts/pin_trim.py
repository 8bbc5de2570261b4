#!/usr/bin/env python3
"""Tester's trim through rfin, vcm and wake"""

import contextlib
import io
import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spice import Session, SimulationError  # noqa: E402
from run_setup import (RECEIVER_PROBE, ROOT, check_receiver_rails, guard_nodeset, header_at,  # noqa: E402
                       netlist_at, reference_na, say, start_run, string_nodeset)
from trim import (BITS, TARGET_KHZ, TOP_CODE, TRIM_TEMP, TRIM_VDD, corner_khz, set_code,  # noqa: E402
                  trim_deck, trimmed_code)
from waveform import MeasurementError, column, crossings, read_table  # noqa: E402

SOURCE_OHMS = 50
START_CODE = 16
LOW_FREQUENCY = 200.0
TEST_FREQUENCY = TARGET_KHZ * 1e3
HELD_TEMPS = (0.0, 70.0)
HELD_SUPPLIES = (1.62, 1.98)
PINS = ("rfin", "vcm")

# window ramp, in volts above vcm and volts per second
RAMP_BOTTOM = -0.050
RAMP_TOP = 0.250
RAMP_RATE = 10.0
RAMP_STEP = 20e-6
DWELL = 1e-3

# bisection limits, as multiples of the ramp's half-width and of b200
LOW_LIMITS = (0.8, 1.1)
LOW_STEPS = 10
TEST_LIMITS = (1.05, 1.45)
TEST_STEPS = 10
RFIN_LIMITS = (0.98, 1.04)
RFIN_STEPS = 7

# sine runs, in periods of the tone
SETTLE_PERIODS = {LOW_FREQUENCY: 0.5, TEST_FREQUENCY: 2.0}
JUDGE_PERIODS = 2.5
POINTS_PER_PERIOD = 200
MIN_EDGES = 2

# final check, as a fraction of 4 kHz beyond half a code step
VERIFY_MARGIN = 0.01

# code step of the settling run, in seconds, and the levels counted as settled, in volts
STEP_CODES = (0, TOP_CODE)
STEP_EDGE = 1e-6
STEP_LEAD = 0.1e-3
STEP_HOLD = 2.0e-3
STEP_POINT = 2e-6
SETTLED_FILT = 10e-6
SETTLED_BIAS = 30e-6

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


def window_ramp(middle, bottom=RAMP_BOTTOM, top=RAMP_TOP, rate=RAMP_RATE, dwell=DWELL):
    """PWL points of the window ramp, with the windows where wake must rise and fall."""
    if not bottom < 0 < top or rate <= 0 or dwell <= 0:
        raise MeasurementError(f"bad window ramp {bottom:g} to {top:g} V at {rate:g} V/s")
    sweep = (top - bottom) / rate
    low, high = middle + bottom, middle + top
    times = np.cumsum([0, dwell, sweep, dwell, sweep, dwell])
    points = list(zip(times, [low, low, high, high, low, low]))
    return points, (times[1], times[3]), (times[3], times[5])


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
    """Smallest amplitude between low and high that toggles wake.

    Returns the middle of the last interval, within (high - low) / 2**(steps + 1) of the threshold.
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
    return (low + high) / 2


def reference_amplitude(b4k, b200, a200):
    """rfin amplitude at 4 kHz that just toggles wake when the corner lies at 4 kHz.

    The vcm tones reach the comparator with no filter in the path, so b4k / b200 carries the
    comparator's extra overdrive at 4 kHz, and the corner's 3 dB adds sqrt(2).
    """
    values = (b4k, b200, a200)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise MeasurementError(f"amplitudes must be positive and finite, not {values}")
    return math.sqrt(2) * b4k * a200 / b200


def bit_search(corner_above, bits=BITS):
    """Largest code whose corner lies below the target, one go/no-go test a bit from the MSB."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if not corner_above(trial):
            code = trial
    return code


def half_step(code):
    """Half a code step, as a fraction of the corner."""
    return 1 / (2 * (16 + code))


def scaled_amplitude(amplitude, fraction):
    """4 kHz amplitude that toggles wake only at a corner more than fraction above 4 kHz.

    Near the corner the toggling amplitude goes as 1 / |H(4 kHz)|, about inversely with the corner.
    """
    if not -0.5 < fraction < 0.5:
        raise MeasurementError(f"corner offset {fraction:g} is out of range")
    return amplitude / (1 + fraction)


def nearer_amplitude(code, amplitude):
    """4 kHz amplitude that toggles wake at code + 1 only if its corner lies over half a step above."""
    return scaled_amplitude(amplitude, half_step(code))


def nearer_code(code, far_above, top=TOP_CODE):
    """code, or code + 1 unless far_above(code + 1) finds its corner over half a step above."""
    if code >= top:
        return top
    return code if far_above(code + 1) else code + 1


def verify_bound(code, margin=VERIFY_MARGIN):
    """Largest distance of the corner from 4 kHz that the part may keep, as a fraction."""
    if not 0 <= code <= TOP_CODE:
        raise MeasurementError(f"code {code} lies outside 0 to {TOP_CODE}")
    return half_step(code) + margin


def verify_verdict(above_low, above_high):
    """Whether the corner lies inside the window, from the tones at its two edges."""
    if not isinstance(above_low, bool) or not isinstance(above_high, bool):
        raise MeasurementError(f"verdicts must be true or false, not {above_low!r} and {above_high!r}")
    if above_high and not above_low:
        raise MeasurementError("the corner reads above the window's top edge but below its bottom edge")
    return above_low and not above_high


def corner_margin_pct(corner, code, target=TARGET_KHZ):
    """Distance of the window's edge from the corner at the code, in percent of the target."""
    if not math.isfinite(corner) or corner <= 0:
        raise MeasurementError(f"bad corner {corner!r}")
    return 100 * (verify_bound(code) - abs(corner / target - 1))


def settle_time(time, signal, start, stop, tolerance):
    """Time from start until signal last leaves its final level by more than tolerance.

    The final level is the mean of the last fifth of start to stop, which must itself lie
    within tolerance of it.
    """
    if not start < stop or tolerance <= 0:
        raise MeasurementError(f"bad settling window {start:g} to {stop:g} s")
    if len(time) < 2 or time[0] > start or time[-1] < stop - 1e-9 * stop:
        raise MeasurementError(f"the record does not cover {start * 1e3:g} to {stop * 1e3:g} ms")
    window = (time >= start) & (time <= stop)
    tail = window & (time >= stop - (stop - start) / 5)
    if tail.sum() < 5:
        raise MeasurementError("too few points in the last fifth of the settling window")
    final = float(signal[tail].mean())
    if np.abs(signal[tail] - final).max() > tolerance:
        raise MeasurementError(f"the signal has not settled within {tolerance * 1e6:g} uV by "
                               f"{stop * 1e3:g} ms")
    outside = window & (np.abs(signal - final) > tolerance)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def step_vectors(first, second, vdd, up, down, edge=STEP_EDGE):
    """PWL vectors of the series step sources, one a trim pin, that take the code from first to
    second at up and back at down."""
    if not 0 <= up < down or edge <= 0 or down - up <= edge:
        raise MeasurementError(f"bad code steps at {up:g} and {down:g} s")
    vectors = {}
    for bit in range(BITS):
        change = vdd * ((second >> bit & 1) - (first >> bit & 1))
        points = [(0, 0), (up, 0), (up + edge, change), (down, change), (down + edge, 0), (down + 2 * edge, 0)]
        vectors[bit] = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
    return vectors


def pin_trim_sources():
    """Trim pin drivers, each with a step source in series that stays at zero outside the settling run."""
    lines = []
    for bit in range(BITS):
        lines.append(f"vtrim{bit} tdrive{bit} tstep{bit} dc 0")
        lines.append(f"vstep{bit} tstep{bit} 0 dc 0 pwl(0 0 1 0)")
        lines.append(f"rtrim{bit} tdrive{bit} trim{bit} 1k")
    return "\n".join(lines)


def pin_deck(header_text, netlist, vdd):
    return f"""* tester's trim through rfin, vcm and wake
{header_text}
.include {netlist}
.include {ROOT}/cells/gmc_lowpass.spice
.include {ROOT}/cells/lfwake.spice
vsupply vdd 0 {{vdd}}
{pin_trim_sources()}

* tester sources, no tank on the part
vmid middrive vcmsine dc {vdd / 2:.6g}
vvcmsine vcmsine 0 dc 0 sin(0 0 {LOW_FREQUENCY:g})
rmid middrive vcm {SOURCE_OHMS}
vramp rfdrive rfsine pwl(0 0 1 0)
vrfsine rfsine 0 dc 0 sin(0 0 {LOW_FREQUENCY:g})
rrfin rfdrive rfin {SOURCE_OHMS}

xdut vdd 0 rfin vcm trim0 trim1 trim2 trim3 trim4 wake lfwake
cwake wake 0 10p
{string_nodeset("xdut.xreference")}
{guard_nodeset("xdut.xguard")}

* Tighten reltol tenfold. At the default the toggling amplitudes moved by 0.4 % with changes of the
* time steps alone, which turned the code at slow_cold.
.options reltol=1e-4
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
        self.figures = {}
        session.step(["save v(rfin) v(wake) v(xdut.filt) v(xdut.ibias)", "set wr_singlescale", "set wr_vecnames"])

    def select_code(self, code):
        if code != self.code:
            self.session.step(set_code(code, self.vdd))
            reference_na(self.session, RECEIVER_PROBE)
            self.code = code

    def run(self, source, stop, step):
        """Run a transient with the given source settings and return its record."""
        path = os.path.join(self.folder, WAVE)
        if os.path.exists(path):
            os.remove(path)
        self.session.step(source + [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {WAVE} v(rfin) v(wake)"])
        table = read_table(path)
        check_receiver_rails(table, {"v(rfin)": "rfin", "v(wake)": "wake"}, self.vdd)
        return column(table, "time"), column(table, "v(rfin)"), column(table, "v(wake)")

    def window(self):
        """Centre and half-width of the hysteresis window referred to rfin, at the start code."""
        self.select_code(START_CODE)
        points, rise_window, fall_window = window_ramp(self.middle)
        vector = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
        source = [f"alter @vramp[pwl] = [ {vector} ]",
                  f"alter @vrfsine[sin] = [ 0 0 {LOW_FREQUENCY:g} ]",
                  f"alter @vvcmsine[sin] = [ 0 0 {LOW_FREQUENCY:g} ]"]
        time, rfin, wake = self.run(source, points[-1][0], RAMP_STEP)
        high, low = ramp_trips(time, rfin, wake, self.vdd, rise_window, fall_window)
        say(f"window ramp from {1e3 * RAMP_BOTTOM:+g} to {1e3 * RAMP_TOP:+g} mV about vcm at "
            f"{RAMP_RATE:g} mV/ms: wake rises at {1e3 * (high - self.middle):+.3f} mV and falls at "
            f"{1e3 * (low - self.middle):+.3f} mV")
        self.centre = (high + low) / 2
        half_width = (high - low) / 2
        self.figures.update(centre_mv=1e3 * (self.centre - self.middle), half_width_mv=1e3 * half_width)
        return self.centre, half_width

    def tone_toggles(self, pin, code, frequency, amplitude):
        """Whether a tone on one pin, with rfin held at the window centre, toggles wake."""
        if pin not in PINS:
            raise MeasurementError(f"no tone source on {pin}")
        self.select_code(code)
        period = 1 / frequency
        settle = SETTLE_PERIODS[frequency] * period
        stop = settle + JUDGE_PERIODS * period
        rfin_amplitude, vcm_amplitude = (amplitude, 0.0) if pin == "rfin" else (0.0, amplitude)
        source = ["alter @vramp[pwl] = [ 0 0 1 0 ]",
                  f"alter @vrfsine[sin] = [ {self.centre:.9g} {rfin_amplitude:.9g} {frequency:g} ]",
                  f"alter @vvcmsine[sin] = [ 0 {vcm_amplitude:.9g} {frequency:g} ]"]
        time, _, wake = self.run(source, stop, period / POINTS_PER_PERIOD)
        return toggles(time, wake, self.vdd, settle, stop)

    def threshold(self, pin, code, frequency, limits, steps):
        """Smallest tone on a pin that toggles wake at a code and frequency, by bisection."""
        def toggles_at(amplitude):
            result = self.tone_toggles(pin, code, frequency, amplitude)
            say(f"  {pin} {frequency:g} Hz at {1e3 * amplitude:.4f} mV: {'toggles' if result else 'still'}")
            return result

        say(f"bisecting the {pin} {frequency:g} Hz threshold at code {code} between {1e3 * limits[0]:.4f} "
            f"and {1e3 * limits[1]:.4f} mV in {steps} steps")
        found = bisect(toggles_at, limits[0], limits[1], steps)
        say(f"{pin} {frequency:g} Hz threshold {1e3 * found:.4f} mV at code {code}")
        return found

    def test_tone(self, code, amplitude):
        result = self.tone_toggles("rfin", code, TEST_FREQUENCY, amplitude)
        verdict = "toggles, corner above" if result else "still, corner below"
        say(f"code {code:2d}, rfin {TEST_FREQUENCY:g} Hz at {1e3 * amplitude:.4f} mV: {verdict}")
        return result

    def references(self, code, half_width):
        """b200, b4k and a200 at a code, with rfin at the window centre."""
        b200 = self.threshold("vcm", code, LOW_FREQUENCY, [f * half_width for f in LOW_LIMITS], LOW_STEPS)
        b4k = self.threshold("vcm", code, TEST_FREQUENCY, [f * b200 for f in TEST_LIMITS], TEST_STEPS)
        a200 = self.threshold("rfin", code, LOW_FREQUENCY, [f * b200 for f in RFIN_LIMITS], RFIN_STEPS)
        return b200, b4k, a200

    def trim(self):
        """The code nearest a 4 kHz corner, and whether the final check passes it."""
        _, half_width = self.window()

        # measure the references at the start code
        b200, b4k, a200 = self.references(START_CODE, half_width)
        reference = reference_amplitude(b4k, b200, a200)
        say(f"b200 {1e3 * b200:.4f} mV, b4k {1e3 * b4k:.4f} mV, a200 {1e3 * a200:.4f} mV: "
            f"rfin test tone {1e3 * reference:.4f} mV at {TEST_FREQUENCY:g} Hz")
        self.figures.update(b200_mv=1e3 * b200, b4k_mv=1e3 * b4k, a200_mv=1e3 * a200,
                            test_tone_mv=1e3 * reference)

        # test one bit at a time from the MSB
        below = bit_search(lambda trial: self.test_tone(trial, reference))
        say(f"largest code below {TARGET_KHZ:g} kHz: {below}")

        # pick the nearer code with a sixth test on code + 1
        code = nearer_code(below, lambda next_code: self.test_tone(next_code, nearer_amplitude(below, reference)))
        say(f"nearer code: {code}")

        # check the corner with a tone at each edge of the window
        bound = verify_bound(code)
        say(f"checking code {code} within {100 * bound:.2f} % of {TARGET_KHZ:g} kHz")
        above_low = self.test_tone(code, scaled_amplitude(reference, -bound))
        above_high = self.test_tone(code, scaled_amplitude(reference, bound))
        accepted = verify_verdict(above_low, above_high)
        say(f"code {code} {'passes' if accepted else 'fails'} the final check")
        self.figures.update(verify_rejected=0 if accepted else 1)
        return code

    def code_settling(self, codes=STEP_CODES):
        """Settling of filt and the filter bias after a step of the code each way, in seconds."""
        first, second = codes
        self.select_code(first)
        up, down = STEP_LEAD, STEP_LEAD + STEP_HOLD
        stop = down + STEP_HOLD
        source = ["alter @vramp[pwl] = [ 0 0 1 0 ]",
                  f"alter @vrfsine[sin] = [ {self.centre:.9g} 0 {LOW_FREQUENCY:g} ]",
                  f"alter @vvcmsine[sin] = [ 0 0 {LOW_FREQUENCY:g} ]"]
        for bit, vector in step_vectors(first, second, self.vdd, up, down).items():
            source.append(f"alter @vstep{bit}[pwl] = [ {vector} ]")
        path = os.path.join(self.folder, WAVE)
        if os.path.exists(path):
            os.remove(path)
        try:
            self.session.step(source + [f"tran {STEP_POINT:.6g} {stop:.6g} 0 {STEP_POINT:.6g}",
                                        f"wrdata {WAVE} v(xdut.filt) v(xdut.ibias)"])
        finally:
            self.session.step([f"alter @vstep{bit}[pwl] = [ 0 0 1 0 ]" for bit in range(BITS)])
        table = read_table(path)
        check_receiver_rails(table, {"v(xdut.filt)": "xdut.filt", "v(xdut.ibias)": "xdut.ibias"}, self.vdd)
        time = column(table, "time")
        settling = {}
        for name, tolerance in (("v(xdut.filt)", SETTLED_FILT), ("v(xdut.ibias)", SETTLED_BIAS)):
            signal = column(table, name)
            settling[name, "up"] = settle_time(time, signal, up, down, tolerance)
            settling[name, "down"] = settle_time(time, signal, down, stop, tolerance)
        for (name, way), value in settling.items():
            say(f"{name} settles {1e6 * value:.1f} us after the code step {way}")
        return max(settling.values())


@contextlib.contextmanager
def tester_session(run):
    """A Tester on the receiver at 27 C and 1.8 V."""
    netlist = netlist_at(run.folder, run.netlist, TRIM_TEMP, run.restore, run.res)
    deck = os.path.join(run.folder, "pin_trim.sp")
    with open(deck, "w") as handle:
        handle.write(pin_deck(header_at(run.header, TRIM_TEMP, TRIM_VDD), netlist, TRIM_VDD))
    with Session(deck, run.folder, os.path.join(run.folder, "pin_trim.log")) as session:
        yield Tester(session, run.folder, TRIM_VDD)


def trim_corner(run, code):
    """Corner from env to filt at the code, at 27 C and 1.8 V."""
    netlist = netlist_at(run.folder, run.netlist, TRIM_TEMP, run.restore, run.res)
    deck = os.path.join(run.folder, "pin_corner.sp")
    with open(deck, "w") as handle:
        handle.write(trim_deck(header_at(run.header, TRIM_TEMP, TRIM_VDD), netlist))
    with Session(deck, run.folder, os.path.join(run.folder, "pin_corner.log")) as session:
        return corner_khz(session, code, TRIM_VDD)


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
                say(f"holding code {code} at {temp:g} C and {vdd:g} V")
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
    say(f"AC search: code {ac_code}, corner {ac_corner:.4f} kHz")
    return ac_code


def main():
    run, status = start_run()
    if run is None:
        return status

    try:
        ac_code = ac_search(run)
        say(f"tester's trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V through rfin, vcm and wake")
        with tester_session(run) as tester:
            code = tester.trim()
            settling = tester.code_settling()
        say(f"pin code {code}, AC code {ac_code}")

        corner = trim_corner(run, code)
        margin = corner_margin_pct(corner, code)
        held = held_corners(run, code)
    except (SimulationError, MeasurementError, OSError) as error:
        say(f"bench failed: {error}")
        return 1

    print(f"code = {code}")
    print(f"ac_code = {ac_code}")
    print(f"code_error = {abs(code - ac_code)}")
    for name, value in tester.figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"settle_us = {1e6 * settling:.1f}")
    print(f"fc_khz = {corner:.4f}")
    print(f"fc_error_pct = {100 * (corner / TARGET_KHZ - 1):.3f}")
    print(f"fc_margin_pct = {margin:.3f}")
    for (temp, vdd), value in held.items():
        print(f"{held_name(temp, vdd)} = {value:.4f}")
    print(f"fc_held_min_khz = {min(held.values()):.4f}")
    print(f"fc_held_max_khz = {max(held.values()):.4f}")
    say(f"cpu time {cpu_seconds():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
