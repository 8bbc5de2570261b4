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
MIDDLE = VDD / 2
UPPER, LOWER = MIDDLE + 0.0971, MIDDLE + 0.0342


def square(frequency, stop, step=5e-6, delay=0.0):
    """A wake record that toggles at frequency after delay."""
    time = np.arange(0, stop + step / 2, step)
    phase = ((time - delay) * frequency) % 1.0
    wake = np.where((time >= delay) & (phase < 0.5), VDD, 0.0)
    return time, wake


def butterworth(frequency, corner):
    return 1 / math.sqrt(1 + (frequency / corner) ** 4)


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


# window ramp

def test_window_ramp_spans_vcm_to_250_mv_with_dwells():
    points, rise_window, fall_window = pin_trim.window_ramp(MIDDLE)
    times, levels = zip(*points)
    assert levels[0] == pytest.approx(MIDDLE - 0.050)
    assert max(levels) == pytest.approx(MIDDLE + 0.250)
    assert levels[-1] == levels[0]
    assert times == pytest.approx((0, 1e-3, 31e-3, 32e-3, 62e-3, 63e-3))
    assert levels[1] == levels[0] and levels[3] == levels[2]
    assert rise_window == pytest.approx((1e-3, 32e-3))
    assert fall_window == pytest.approx((32e-3, 63e-3))


@pytest.mark.parametrize("bottom,top,rate", [(0.02, 0.25, 10.0), (-0.05, -0.01, 10.0), (-0.05, 0.25, 0.0)])
def test_window_ramp_refuses_a_ramp_that_misses_vcm(bottom, top, rate):
    with pytest.raises(MeasurementError):
        pin_trim.window_ramp(MIDDLE, bottom, top, rate)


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
    assert found == pytest.approx(threshold, abs=0.012 / 2048)
    assert len(calls) == 12


def test_bisection_fails_at_its_limits():
    with pytest.raises(MeasurementError):
        pin_trim.bisect(lambda amplitude: True, 0.005, 0.017, 10)
    with pytest.raises(MeasurementError):
        pin_trim.bisect(lambda amplitude: False, 0.005, 0.017, 10)
    with pytest.raises(MeasurementError):
        pin_trim.bisect(lambda amplitude: amplitude > 0.01, 0.017, 0.005, 10)


# test tone and code decision

def test_reference_amplitude_known_answer():
    assert pin_trim.reference_amplitude(0.0370, 0.0312, 0.0314) == pytest.approx(
        math.sqrt(2) * 0.0370 * 0.0314 / 0.0312, rel=1e-12)
    assert pin_trim.reference_amplitude(0.0312, 0.0312, 0.0312) == pytest.approx(0.0312 * math.sqrt(2))


def test_reference_amplitude_tells_the_vcm_tones_apart():
    right = pin_trim.reference_amplitude(0.0370, 0.0312, 0.0314)
    swapped = pin_trim.reference_amplitude(0.0312, 0.0370, 0.0314)
    assert right / swapped == pytest.approx((0.0370 / 0.0312) ** 2)


@pytest.mark.parametrize("values", [
    (float("nan"), 0.0312, 0.0314), (0.0370, 0.0, 0.0314), (0.0370, 0.0312, -0.0314),
    (0.0370, None, 0.0314), ("0.037", 0.0312, 0.0314), (0.0370, 0.0312, float("inf")),
])
def test_reference_amplitude_from_garbled_values_raises(values):
    with pytest.raises(MeasurementError):
        pin_trim.reference_amplitude(*values)


def test_scaled_and_nearer_amplitudes():
    assert pin_trim.scaled_amplitude(0.05, 0.02) == pytest.approx(0.05 / 1.02)
    assert pin_trim.scaled_amplitude(0.05, -0.02) == pytest.approx(0.05 / 0.98)
    assert pin_trim.nearer_amplitude(16, 0.05) == pytest.approx(0.05 * 64 / 65)
    assert pin_trim.nearer_amplitude(0, 0.05) == pytest.approx(0.05 * 32 / 33)
    with pytest.raises(MeasurementError):
        pin_trim.scaled_amplitude(0.05, 0.7)


def line_code(scale, speed=0.84, gain=0.985):
    """Pin code, by the decision functions, for a filter whose corner is scale * (16 + code) kHz.

    The comparator needs 1 / speed more swing at 4 kHz than at 200 Hz, and the detector passes
    gain of rfin, against unity from vcm.
    """
    def toggles(amplitude, seen_gain, frequency):
        swing = amplitude * seen_gain * (speed if frequency > 1e3 else 1.0)
        return swing >= 0.0312

    b200 = 0.0312
    b4k = 0.0312 / speed
    a200 = 0.0312 / (gain * butterworth(200, scale * 1e3 * 32))
    reference = pin_trim.reference_amplitude(b4k, b200, a200)

    def above(code, amplitude):
        return toggles(amplitude, gain * butterworth(4e3, scale * 1e3 * (16 + code)), 4e3)

    below = pin_trim.bit_search(lambda code: above(code, reference))
    return below, pin_trim.nearer_code(below, lambda code: above(code, pin_trim.nearer_amplitude(below, reference)))


def near_tie(scale, code):
    corner = [scale * (16 + c) for c in range(32)]
    ties = [abs(abs(corner[c] - 4) - abs(corner[c + 1] - 4)) for c in range(max(code - 1, 0), min(code + 1, 31))]
    return min(ties) < 0.04


def test_pin_code_equals_the_ac_search_over_the_range():
    compared = 0
    for scale in np.linspace(0.086, 0.249, 400):
        code, _ = trim.successive_approximation(lambda c: scale * (16 + c))
        if near_tie(scale, code):
            continue
        assert line_code(scale)[1] == code, scale
        compared += 1
    assert compared > 250


@pytest.mark.parametrize("speed", [0.80, 0.84, 0.88])
def test_comparator_speed_cancels(speed):
    # corner 3.88 kHz at code 12 and 4.019 kHz at code 13, then 3.98 and 4.122 kHz
    assert line_code(3.88 / 28, speed) == (12, 13)
    assert line_code(3.98 / 28, speed) == (12, 12)


def test_codes_clamp_at_the_ends():
    assert line_code(0.08) == (31, 31)
    assert line_code(0.26) == (0, 0)
    assert pin_trim.nearer_code(31, lambda code: pytest.fail("no test past the top code")) == 31


# final check and the corner figure

def test_verify_bound():
    assert pin_trim.verify_bound(0) == pytest.approx(1 / 32 + 0.01)
    assert pin_trim.verify_bound(31) == pytest.approx(1 / 94 + 0.01)
    for code in (-1, 32):
        with pytest.raises(MeasurementError):
            pin_trim.verify_bound(code)


def test_verify_verdicts_both_ways():
    assert pin_trim.verify_verdict(True, False) is True
    assert pin_trim.verify_verdict(True, True) is False
    assert pin_trim.verify_verdict(False, False) is False
    with pytest.raises(MeasurementError):
        pin_trim.verify_verdict(False, True)
    with pytest.raises(MeasurementError):
        pin_trim.verify_verdict(None, False)
    with pytest.raises(MeasurementError):
        pin_trim.verify_verdict(True, "no")


def test_corner_margin_both_sides():
    assert pin_trim.corner_margin_pct(4.0, 0) == pytest.approx(4.125)
    assert pin_trim.corner_margin_pct(4.2, 0) == pytest.approx(-0.875)
    assert pin_trim.corner_margin_pct(3.8, 0) == pytest.approx(-0.875)
    assert pin_trim.corner_margin_pct(4.06, 31) == pytest.approx(100 / 94 + 1 - 1.5)
    assert pin_trim.corner_margin_pct(3.94, 31) == pytest.approx(100 / 94 + 1 - 1.5)
    for corner in (float("nan"), -4.0, 0.0):
        with pytest.raises(MeasurementError):
            pin_trim.corner_margin_pct(corner, 10)


def test_held_names():
    assert pin_trim.held_name(0.0, 1.62) == "fc_0c_1v62_khz"
    assert pin_trim.held_name(70.0, 1.98) == "fc_70c_1v98_khz"


# settling after a code step

def exponential(tau, size, start=1e-4, stop=1.1e-3, step=1e-6):
    time = np.arange(0, stop + step / 2, step)
    signal = 0.6 + np.where(time > start, size * np.exp(-(time - start) / tau), 0.0)
    return time, signal


@pytest.mark.parametrize("size", [1e-3, -1e-3])
def test_settle_time_of_an_exponential(size):
    time, signal = exponential(40e-6, size)
    found = pin_trim.settle_time(time, signal, 1e-4, 1.1e-3, 10e-6)
    assert found == pytest.approx(40e-6 * math.log(1e-3 / 10e-6), abs=2e-6)


def test_settle_time_of_a_flat_signal_is_zero():
    time, signal = exponential(40e-6, 0.0)
    assert pin_trim.settle_time(time, signal, 1e-4, 1.1e-3, 10e-6) == 0.0


def test_settle_time_fails_when_not_settled_or_short():
    time, signal = exponential(400e-6, 1e-3)
    with pytest.raises(MeasurementError):
        pin_trim.settle_time(time, signal, 1e-4, 1.1e-3, 10e-6)
    time, signal = exponential(40e-6, 1e-3, stop=0.6e-3)
    with pytest.raises(MeasurementError):
        pin_trim.settle_time(time, signal, 1e-4, 1.1e-3, 10e-6)
    with pytest.raises(MeasurementError):
        pin_trim.settle_time(time, signal, 1e-4, 1e-4, 10e-6)


def pwl_levels(vector, when):
    values = [float(word) for word in vector.split()]
    return float(np.interp(when, values[0::2], values[1::2]))


def test_step_vectors_change_only_the_bits_that_differ():
    vectors = pin_trim.step_vectors(11, 12, VDD, 1e-4, 1.1e-3)
    middle = {bit: pwl_levels(vector, 0.6e-3) for bit, vector in vectors.items()}
    assert middle == {0: -VDD, 1: -VDD, 2: VDD, 3: 0.0, 4: 0.0}
    for vector in vectors.values():
        assert pwl_levels(vector, 0.5e-4) == 0.0
        assert pwl_levels(vector, 1.2e-3) == 0.0
    every = pin_trim.step_vectors(0, 31, VDD, 1e-4, 1.1e-3)
    assert all(pwl_levels(vector, 0.6e-3) == VDD for vector in every.values())
    with pytest.raises(MeasurementError):
        pin_trim.step_vectors(0, 31, VDD, 1.1e-3, 1e-4)


# tester steps on a stand-in for ngspice

class FakeReceiver:
    """Writes a record for each transient, from the sources and code set before it.

    The comparator trips at upper and lower on rfin. A tone on rfin reaches it through the
    detector's gain and a Butterworth low-pass of corner scale * (16 + code) kHz, a tone on vcm
    with neither. At 4 kHz the comparator sees only speed of either tone, as one that needs more
    overdrive there would.
    """

    def __init__(self, folder, upper=UPPER, lower=LOWER, scale=4.0 / 28, speed=0.84, gain=0.985,
                 lag=0.0, write=True):
        self.folder = folder
        self.upper, self.lower = upper, lower
        self.scale, self.speed, self.gain, self.lag = scale, speed, gain, lag
        self.write = write
        self.commands = []
        self.levels = {bit: 0.0 for bit in range(trim.BITS)}
        self.steps = {bit: [(0.0, 0.0), (1.0, 0.0)] for bit in range(trim.BITS)}
        self.ramp = [(0.0, 0.0), (1.0, 0.0)]
        self.rfin_sine = (0.0, 0.0, 200.0)
        self.vcm_sine = (0.0, 0.0, 200.0)
        self.time = None
        self.tones = 0

    def code(self):
        return sum(1 << bit for bit, level in self.levels.items() if level > VDD / 2)

    def step(self, commands):
        self.commands.extend(commands)
        for command in commands:
            vector = re.search(r"= \[(.*)\]", command)
            values = [float(word) for word in vector.group(1).split()] if vector else []
            pin = re.match(r"alter vtrim(\d) dc=(\S+)", command)
            step = re.match(r"alter @vstep(\d)\[pwl\]", command)
            if pin:
                self.levels[int(pin.group(1))] = float(pin.group(2))
            elif step:
                self.steps[int(step.group(1))] = list(zip(values[0::2], values[1::2]))
            elif command.startswith("alter @vramp[pwl]"):
                self.ramp = list(zip(values[0::2], values[1::2]))
            elif command.startswith("alter @vrfsine[sin]"):
                self.rfin_sine = tuple(values)
            elif command.startswith("alter @vvcmsine[sin]"):
                self.vcm_sine = tuple(values)
            elif command.startswith("tran"):
                _, point, stop, _, _ = command.split()
                self.time = np.arange(0, float(stop) + float(point) / 2, float(point))
            elif command.startswith("wrdata") and self.write:
                self.record(command.split()[2:])
        return "iref_na = 20.0\n"

    def seen(self, time):
        """rfin, and the comparator's input referred to rfin."""
        ramp_times, ramp_levels = zip(*self.ramp)
        centre, rfin_amplitude, frequency = self.rfin_sine
        _, vcm_amplitude, vcm_frequency = self.vcm_sine
        ramp = np.interp(time, ramp_times, ramp_levels) + centre
        rfin = ramp + rfin_amplitude * np.sin(2 * math.pi * frequency * time)
        corner = self.scale * 1e3 * (16 + self.code())
        speed = self.speed if frequency > 1e3 else 1.0
        tone = rfin_amplitude * self.gain * butterworth(frequency, corner) * np.sin(2 * math.pi * frequency * time)
        tone -= vcm_amplitude * np.sin(2 * math.pi * vcm_frequency * time)
        seen = ramp + speed * tone
        seen -= self.lag * np.gradient(seen, time)
        return rfin, seen

    def record(self, names):
        time = self.time
        rfin, seen = self.seen(time)
        columns = {"v(rfin)": rfin}
        if "v(wake)" in names:
            self.tones += 1
            wake = np.zeros_like(time)
            high = False
            for index, level in enumerate(seen):
                high = level > self.lower if high else level > self.upper
                wake[index] = VDD if high else 0.0
            columns["v(wake)"] = wake

        # settle filt in 40 us and the bias in 20 us after each code step
        edges = sorted({when for points in self.steps.values() for when, _ in points[1:-1:2]})
        filt = np.full_like(time, 0.6)
        bias = np.full_like(time, 0.4)
        for when in edges:
            after = time > when
            filt[after] += 1e-3 * np.exp(-(time[after] - when) / 40e-6)
            bias[after] += 2e-3 * np.exp(-(time[after] - when) / 20e-6)
        columns.update({"v(xdut.filt)": filt, "v(xdut.ibias)": bias})
        with open(os.path.join(self.folder, pin_trim.WAVE), "w") as handle:
            handle.write(" time " + " ".join(names) + "\n")
            for index, now in enumerate(time):
                handle.write(f" {now:.9e} " + " ".join(f"{columns[name][index]:.9e}" for name in names) + "\n")


def make_tester(tmp_path, **options):
    session = FakeReceiver(str(tmp_path), **options)
    return session, pin_trim.Tester(session, str(tmp_path), VDD)


def test_window_reads_the_hysteresis_levels(tmp_path):
    session, part = make_tester(tmp_path)
    centre, half_width = part.window()
    assert centre == pytest.approx((UPPER + LOWER) / 2, abs=2e-4)
    assert half_width == pytest.approx((UPPER - LOWER) / 2, abs=2e-4)
    assert "alter vtrim4 dc=1.8" in session.commands
    assert part.figures["centre_mv"] == pytest.approx(1e3 * ((UPPER + LOWER) / 2 - MIDDLE), abs=0.1)


@pytest.mark.parametrize("lower", [MIDDLE + 0.005, MIDDLE - 0.030])
def test_window_crosses_a_falling_trip_near_or_below_vcm(tmp_path, lower):
    _, part = make_tester(tmp_path, upper=MIDDLE + 0.0852, lower=lower)
    centre, half_width = part.window()
    assert centre == pytest.approx((MIDDLE + 0.0852 + lower) / 2, abs=2e-4)


@pytest.mark.parametrize("upper,lower", [(MIDDLE + 0.260, MIDDLE + 0.100), (MIDDLE + 0.050, MIDDLE - 0.060)])
def test_window_outside_the_ramp_raises(tmp_path, upper, lower):
    _, part = make_tester(tmp_path, upper=upper, lower=lower)
    with pytest.raises(MeasurementError):
        part.window()


def test_vcm_tone_sees_no_filter(tmp_path):
    # a low corner attenuates the rfin tone at 4 kHz but not the vcm tone
    session, part = make_tester(tmp_path, scale=0.1)
    part.centre = (UPPER + LOWER) / 2
    half_width = (UPPER - LOWER) / 2
    enough = 1.02 * half_width / 0.84
    assert part.tone_toggles("vcm", 0, 4e3, enough)
    assert f"alter @vvcmsine[sin] = [ 0 {enough:.9g} 4000 ]" in session.commands
    assert f"alter @vrfsine[sin] = [ {part.centre:.9g} 0 4000 ]" in session.commands
    assert not part.tone_toggles("rfin", 0, 4e3, enough)
    assert not part.tone_toggles("vcm", 0, 4e3, 0.98 * half_width / 0.84)
    with pytest.raises(MeasurementError):
        part.tone_toggles("trim0", 0, 4e3, enough)


def test_tone_runs_start_at_the_centre_and_skip_the_settling_periods(tmp_path):
    session, part = make_tester(tmp_path)
    part.centre = (UPPER + LOWER) / 2
    part.tone_toggles("rfin", 16, 200.0, 0.03)
    assert "tran 2.5e-05 0.015 0 2.5e-05" in session.commands
    part.tone_toggles("vcm", 16, 4e3, 0.03)
    assert "tran 1.25e-06 0.001125 0 1.25e-06" in session.commands


def test_references_read_a_known_receiver(tmp_path):
    _, part = make_tester(tmp_path)
    _, half_width = part.window()
    b200, b4k, a200 = part.references(16, half_width)
    # the tone must reach the farther trip, so b200 carries the centre's error
    assert b200 == pytest.approx((UPPER - LOWER) / 2, abs=1e-4)
    assert b4k / b200 == pytest.approx(1 / 0.84, rel=5e-4)
    assert a200 / b200 == pytest.approx(1 / (0.985 * butterworth(200, 4.0 / 28 * 32e3)), rel=5e-4)


def test_missing_or_stale_record_raises(tmp_path):
    (tmp_path / pin_trim.WAVE).write_text(" time v(rfin) v(wake)\n 0 1 0\n 1 1 0\n 2 1 0\n")
    _, part = make_tester(tmp_path, write=False)
    part.centre = 0.9657
    with pytest.raises(MeasurementError):
        part.tone_toggles("vcm", 16, 200.0, 0.03)


@pytest.mark.parametrize("scale,expected", [(3.88 / 28, 13), (3.98 / 28, 12), (3.96 / 21, 5), (4.0 / 36.3, 20)])
def test_trim_finds_the_nearest_code(tmp_path, scale, expected):
    session, part = make_tester(tmp_path, scale=scale)
    assert trim.successive_approximation(lambda c: scale * (16 + c))[0] == expected
    assert part.trim() == expected
    assert part.figures["verify_rejected"] == 0
    assert part.figures["b4k_mv"] / part.figures["b200_mv"] == pytest.approx(1 / 0.84, rel=1e-3)
    assert session.tones == 1 + 12 + 12 + 9 + 5 + 1 + 2


@pytest.mark.parametrize("scale,pick,expected", [(3.78 / 16, 0, 0), (3.99 / 16, 1, 1)])
def test_final_check_rejects_a_corner_off_the_window(tmp_path, monkeypatch, scale, pick, expected):
    # A nearer test that keeps code 0 at 3.78 kHz, or takes code 1 at 4.24 kHz, leaves the
    # corner outside 4 kHz +/- 4.1 %.
    monkeypatch.setattr(pin_trim, "nearer_code", lambda code, far_above: code + pick)
    _, part = make_tester(tmp_path, scale=scale)
    assert part.trim() == expected
    assert part.figures["verify_rejected"] == 1


def test_code_settling_reads_the_slower_signal(tmp_path):
    session, part = make_tester(tmp_path)
    part.centre = (UPPER + LOWER) / 2
    settling = part.code_settling()
    assert settling == pytest.approx(40e-6 * math.log(1e-3 / pin_trim.SETTLED_FILT), abs=2e-6)
    last_tran = max(index for index, command in enumerate(session.commands) if command.startswith("tran"))
    assert all(f"alter @vstep{bit}[pwl] = [ 0 0 1 0 ]" in session.commands[last_tran:] for bit in range(5))
