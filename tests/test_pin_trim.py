import math
import os
import re

import numpy as np
import pytest

import pin_trim
import trim
from waveform import MeasurementError, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.8
UPPER, LOWER = 0.9971, 0.9742


def square(frequency, stop, step=5e-6, delay=0.0):
    """A wake record that toggles at frequency after delay."""
    time = np.arange(0, stop + step / 2, step)
    phase = ((time - delay) * frequency) % 1.0
    wake = np.where((time >= delay) & (phase < 0.5), VDD, 0.0)
    return time, wake


# toggle rule

def test_toggling_wake_counts():
    time, wake = square(200, 17.5e-3)
    assert pin_trim.toggles(time, wake, VDD, 5e-3, 17.5e-3)


def test_one_edge_each_way_is_not_toggling():
    time = np.linspace(0, 17.5e-3, 3501)
    wake = np.where((time > 8e-3) & (time < 12e-3), VDD, 0.0)
    assert not pin_trim.toggles(time, wake, VDD, 5e-3, 17.5e-3)


def test_edges_before_the_judged_periods_do_not_count():
    time, wake = square(200, 17.5e-3)
    wake[time >= 5e-3] = 0.0
    assert not pin_trim.toggles(time, wake, VDD, 5e-3, 17.5e-3)


def test_rising_edges_alone_are_not_toggling():
    # two rises and one fall in the judged periods
    time = np.linspace(0, 17.5e-3, 3501)
    wake = np.where(((time > 6e-3) & (time < 8e-3)) | (time > 12e-3), VDD, 0.0)
    assert not pin_trim.toggles(time, wake, VDD, 5e-3, 17.5e-3)
    assert pin_trim.toggles(time, VDD - wake, VDD, 5e-3, 17.5e-3) is False


def test_short_record_raises():
    time, wake = square(200, 10e-3)
    with pytest.raises(MeasurementError):
        pin_trim.toggles(time, wake, VDD, 5e-3, 17.5e-3)


def test_wake_off_the_supply_raises():
    time, wake = square(200, 17.5e-3)
    with pytest.raises(MeasurementError):
        pin_trim.toggles(time, 10 * wake, VDD, 5e-3, 17.5e-3)


# ramp trips

def test_ramp_case_gives_the_known_trips():
    table = read_table(os.path.join(CASES, "pin_trim_ramp.txt"))
    high, low = pin_trim.ramp_trips(table["time"], table["v(rfin)"], table["v(wake)"], VDD,
                                    (0, 13e-3), (13e-3, 26e-3))
    assert high == pytest.approx(0.9970, abs=1e-7)
    assert low == pytest.approx(0.9740, abs=1e-7)


def test_ramp_with_wake_inverted_raises():
    table = read_table(os.path.join(CASES, "pin_trim_ramp.txt"))
    with pytest.raises(MeasurementError):
        pin_trim.ramp_trips(table["time"], table["v(rfin)"], VDD - table["v(wake)"], VDD,
                            (0, 13e-3), (13e-3, 26e-3))


def test_ramp_edge_outside_its_window_raises():
    table = read_table(os.path.join(CASES, "pin_trim_ramp.txt"))
    with pytest.raises(MeasurementError):
        pin_trim.ramp_trips(table["time"], table["v(rfin)"], table["v(wake)"], VDD,
                            (0, 7e-3), (13e-3, 26e-3))


def test_ramp_with_chatter_or_no_fall_raises():
    table = read_table(os.path.join(CASES, "pin_trim_ramp.txt"))
    time, rfin = table["time"], table["v(rfin)"]
    chatter = table["v(wake)"].copy()
    chatter[(time > 9.9e-3) & (time < 10.6e-3)] = 0.0
    with pytest.raises(MeasurementError):
        pin_trim.ramp_trips(time, rfin, chatter, VDD, (0, 13e-3), (13e-3, 26e-3))
    stuck = np.where(time > 7.7e-3, VDD, 0.0)
    with pytest.raises(MeasurementError):
        pin_trim.ramp_trips(time, rfin, stuck, VDD, (0, 13e-3), (13e-3, 26e-3))


def test_garbled_and_missing_records_raise(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(os.path.join(CASES, "pin_trim_garbled.txt"))
    with pytest.raises(MeasurementError):
        read_table(str(tmp_path / "absent.txt"))


# bisection

@pytest.mark.parametrize("threshold", [0.00601, 0.011234, 0.01689])
def test_bisection_finds_a_known_threshold(threshold):
    calls = []

    def toggles_at(amplitude):
        calls.append(amplitude)
        return amplitude >= threshold

    found = pin_trim.bisect(toggles_at, 0.005, 0.017, 10)
    assert threshold <= found <= threshold + 0.012 / 1024
    assert len(calls) == 12


def test_bisection_fails_at_its_limits():
    with pytest.raises(MeasurementError):
        pin_trim.bisect(lambda amplitude: True, 0.005, 0.017, 10)
    with pytest.raises(MeasurementError):
        pin_trim.bisect(lambda amplitude: False, 0.005, 0.017, 10)
    with pytest.raises(MeasurementError):
        pin_trim.bisect(lambda amplitude: amplitude > 0.01, 0.017, 0.005, 10)


# code decision on a modelled filter

def butterworth(frequency, corner):
    return 1 / math.sqrt(1 + (frequency / corner) ** 4)


def pin_code_on_line(scale, a200=0.0112):
    """Pin code for a filter whose corner is scale * (16 + code) kHz.

    The comparator needs RATIO / sqrt(2) more swing at 4 kHz than at 200 Hz.
    """
    overdrive = pin_trim.RATIO / math.sqrt(2)

    def corner(code):
        return scale * (16 + code)

    def toggles(code, amplitude):
        return amplitude * butterworth(trim.TARGET_KHZ, corner(code)) >= overdrive * a200

    first = pin_trim.bit_search(lambda code: toggles(code, pin_trim.RATIO * a200))
    return first, pin_trim.nearer_code(
        first, lambda code: toggles(code, pin_trim.nearer_amplitude(first, a200)))


def test_pin_code_equals_the_ac_search_over_the_range():
    compared = 0
    for scale in np.linspace(0.086, 0.249, 400):
        code, _ = trim.successive_approximation(lambda c: scale * (16 + c))
        below = scale * (16 + code)
        neighbour = scale * (17 + code) if code < 31 else None
        if neighbour and abs(abs(below - 4) - abs(neighbour - 4)) < 0.04:
            continue
        if code > 0 and abs(abs(below - 4) - abs(scale * (15 + code) - 4)) < 0.04:
            continue
        assert pin_code_on_line(scale)[1] == code, scale
        compared += 1
    assert compared > 250


def test_sixth_test_catches_a_code_one_low():
    # corner 3.88 kHz at code 12 and 4.019 kHz at code 13
    first, code = pin_code_on_line(3.88 / 28)
    assert (first, code) == (12, 13)
    assert trim.successive_approximation(lambda c: 3.88 / 28 * (16 + c))[0] == 13


def test_sixth_test_keeps_a_nearer_code():
    # corner 3.98 kHz at code 12 and 4.122 kHz at code 13
    assert pin_code_on_line(3.98 / 28) == (12, 12)


def test_codes_clamp_at_the_ends():
    assert pin_code_on_line(0.08) == (31, 31)
    assert pin_code_on_line(0.26) == (0, 0)
    assert pin_trim.nearer_code(31, lambda code: pytest.fail("no test past the top code")) == 31


def test_nearer_amplitude():
    assert pin_trim.nearer_amplitude(16, 0.01) == pytest.approx(pin_trim.RATIO * 0.01 * 64 / 65)
    assert pin_trim.nearer_amplitude(0, 0.01) == pytest.approx(pin_trim.RATIO * 0.01 * 32 / 33)


# ratio characterisation

@pytest.mark.parametrize("points", [[(3.96, 1.76), (4.16, 1.66)], [(4.16, 1.66), (3.96, 1.76)]])
def test_ratio_interpolates_to_the_target(points):
    assert pin_trim.interpolated_ratio(points) == pytest.approx(1.74, abs=1e-9)


def test_ratio_at_a_bracketing_corner_is_its_own():
    assert pin_trim.interpolated_ratio([(4.0, 1.72), (4.13, 1.65)]) == pytest.approx(1.72, abs=1e-9)
    assert pin_trim.interpolated_ratio([(3.87, 1.79), (4.0, 1.72)]) == pytest.approx(1.72, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(3.96, 1.76)],
    [(3.96, 1.76), (4.16, 1.66), (4.3, 1.6)],
    [(4.03, 1.70), (4.17, 1.64)],
    [(3.85, 1.80), (3.96, 1.76)],
    [(4.0, 1.72), (4.0, 1.72)],
    [(3.96, float("nan")), (4.16, 1.66)],
    [(3.96, -1.76), (4.16, 1.66)],
    [(3.96, "1.76x"), (4.16, 1.66)],
    [(3.96,), (4.16, 1.66)],
    None,
])
def test_ratio_from_garbled_points_raises(points):
    with pytest.raises(MeasurementError):
        pin_trim.interpolated_ratio(points)


def line_corners(scale, seen=None):
    def corner_of(code):
        if seen is not None:
            seen.append(code)
        return scale * (16 + code)
    return corner_of


@pytest.mark.parametrize("start", [10, 12, 13, 15, 31, 0])
def test_bracketing_codes_walk_to_the_target(start):
    # corners 3.8965 kHz at code 12 and 4.0329 kHz at code 13
    seen = []
    assert pin_trim.bracketing_codes(line_corners(4.0329 / 29, seen), start) == (12, 13)
    assert len(seen) <= abs(start - 12) + 2


def test_bracketing_codes_at_an_exact_corner():
    assert pin_trim.bracketing_codes(lambda code: 0.125 * (16 + code), 20) == (16, 17)


def test_bracketing_codes_fail_off_the_range():
    with pytest.raises(MeasurementError):
        pin_trim.bracketing_codes(line_corners(0.08), 30)
    with pytest.raises(MeasurementError):
        pin_trim.bracketing_codes(line_corners(0.26), 1)
    with pytest.raises(MeasurementError):
        pin_trim.bracketing_codes(line_corners(0.14), 32)
    with pytest.raises(MeasurementError):
        pin_trim.bracketing_codes(lambda code: 8.0 - 0.14 * code, 13)


def test_held_names():
    assert pin_trim.held_name(0.0, 1.62) == "fc_0c_1v62_khz"
    assert pin_trim.held_name(70.0, 1.98) == "fc_70c_1v98_khz"


# tester steps on a stand-in for ngspice

class FakeSession:
    """Writes a wake record for each transient, from the source settings sent before it."""

    def __init__(self, folder, upper=UPPER, lower=LOWER, lag=0.0, write=True, gains=None):
        self.folder = folder
        self.upper, self.lower, self.lag = upper, lower, lag
        self.gains = gains or {}
        self.write = write
        self.commands = []
        self.ramp = [(0.0, 0.0), (1.0, 0.0)]
        self.sine = (0.0, 0.0, 200.0)

    def step(self, commands):
        self.commands.extend(commands)
        for command in commands:
            vector = re.search(r"= \[(.*)\]", command)
            if command.startswith("alter @vramp[pwl]"):
                values = [float(word) for word in vector.group(1).split()]
                self.ramp = list(zip(values[0::2], values[1::2]))
            elif command.startswith("alter @vsine[sin]"):
                self.sine = tuple(float(word) for word in vector.group(1).split())
            elif command.startswith("tran") and self.write:
                _, step, stop, _, _ = command.split()
                self.record(float(step), float(stop))
        return "iref_na = 20.0\n"

    def record(self, step, stop):
        time = np.arange(0, stop + step / 2, step)
        ramp_times, ramp_levels = zip(*self.ramp)
        offset, amplitude, frequency = self.sine
        ramp = np.interp(time, ramp_times, ramp_levels) + offset
        tone = amplitude * np.sin(2 * math.pi * frequency * time)
        rfin = ramp + tone
        seen = ramp + self.gains.get(frequency, 1.0) * tone
        seen -= self.lag * np.gradient(seen, time)
        wake = np.zeros_like(time)
        high = False
        for index, level in enumerate(seen):
            high = level > self.lower if high else level > self.upper
            wake[index] = VDD if high else 0.0
        with open(os.path.join(self.folder, pin_trim.WAVE), "w") as handle:
            handle.write(" time v(rfin) v(wake)\n")
            for row in zip(time, rfin, wake):
                handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def test_window_reads_the_hysteresis_levels(tmp_path):
    session = FakeSession(str(tmp_path))
    centre, half_width = pin_trim.Tester(session, str(tmp_path), VDD).window()
    assert centre == pytest.approx((UPPER + LOWER) / 2, abs=1e-5)
    assert half_width == pytest.approx((UPPER - LOWER) / 2, abs=1e-5)
    assert "alter vtrim4 dc=1.8" in session.commands


def test_window_fails_when_the_reading_follows_the_ramp_rate(tmp_path, monkeypatch):
    # a 1 ms lag moves each trip by 0.5 and 0.25 mV at the two fine rates
    monkeypatch.setattr(pin_trim, "FINE_WINDOW", 0.015)
    session = FakeSession(str(tmp_path), lag=1e-3)
    with pytest.raises(MeasurementError):
        pin_trim.Tester(session, str(tmp_path), VDD).window()


def test_sine_test_toggles_only_above_the_half_width(tmp_path):
    session = FakeSession(str(tmp_path))
    tester = pin_trim.Tester(session, str(tmp_path), VDD)
    tester.centre = (UPPER + LOWER) / 2
    half_width = (UPPER - LOWER) / 2
    assert tester.sine_toggles(16, 200.0, 1.02 * half_width)
    assert f"alter @vsine[sin] = [ {tester.centre:.9g} {1.02 * half_width:.9g} 200 ]" in session.commands
    assert "tran 2.5e-05 0.0175 0 2.5e-05" in session.commands
    assert not tester.sine_toggles(16, 200.0, 0.98 * half_width)


def test_missing_or_stale_record_raises(tmp_path):
    (tmp_path / pin_trim.WAVE).write_text(" time v(rfin) v(wake)\n 0 1 0\n 1 1 0\n 2 1 0\n")
    tester = pin_trim.Tester(FakeSession(str(tmp_path), write=False), str(tmp_path), VDD)
    tester.centre = 0.9857
    with pytest.raises(MeasurementError):
        tester.sine_toggles(16, 200.0, 0.012)


def test_characterise_reads_the_ratio_of_a_known_attenuation(tmp_path):
    session = FakeSession(str(tmp_path), gains={4000.0: 0.58})
    amplitudes = pin_trim.Tester(session, str(tmp_path), VDD).characterise((12, 13))
    half_width = (UPPER - LOWER) / 2
    for code in (12, 13):
        a200, a4k = amplitudes[code]
        assert a200 == pytest.approx(half_width, rel=2e-3)
        assert a4k / a200 == pytest.approx(1 / 0.58, rel=2e-3)
    assert "alter vtrim2 dc=1.8" in session.commands
    assert "alter vtrim0 dc=1.8" in session.commands


def test_characterise_fails_when_4khz_toggles_at_a200(tmp_path):
    session = FakeSession(str(tmp_path))
    with pytest.raises(MeasurementError):
        pin_trim.Tester(session, str(tmp_path), VDD).characterise((12, 13))
