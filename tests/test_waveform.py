import math

import numpy as np
import pytest

from waveform import (MeasurementError, column, crossings, decode, false_wakes, first_crossing, guard_releases,
                      level_letgo, lowest_release_supply, peak_amplitude, read_table, release_error, runts,
                      supply_false_wakes, thd_db, wake_pulses, wakes_between)

VDD = 1.8
BIT = 500e-6


def keyed_wake(pattern, start, delay_rise, delay_fall, stop=None, step=1e-6):
    """A wake record that follows the pattern with given delays."""
    stop = stop or start + (len(pattern) + 2) * BIT
    time = np.arange(0, stop, step)
    wake = np.zeros_like(time)
    for index, bit in enumerate(pattern):
        if bit == "1":
            on = start + index * BIT + delay_rise
            off = start + (index + 1) * BIT + delay_fall
            wake[(time >= on) & (time < off)] = VDD
    # merge neighbouring ones
    return time, wake


def test_crossings_direction_and_time():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * math.pi * time)
    edges = crossings(time, signal, 0.5)
    assert [d for _, d in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(1 / 12, abs=1e-3)
    assert edges[1][0] == pytest.approx(5 / 12, abs=1e-3)


def test_decode_clean_pattern_has_no_errors():
    time, wake = keyed_wake("10110010", 1e-3, 80e-6, 120e-6)
    errors, rise, fall = decode(time, wake, "10110010", 1e-3, BIT, 375e-6, VDD)
    assert errors == 0
    assert len(rise) == 3 and len(fall) == 3
    assert max(rise) == pytest.approx(80e-6, abs=2e-6)
    assert max(fall) == pytest.approx(120e-6, abs=2e-6)


def test_decode_counts_stuck_low_and_stuck_high():
    time = np.arange(0, 6e-3, 1e-6)
    low = np.zeros_like(time)
    high = np.full_like(time, VDD)
    assert decode(time, low, "10110010", 1e-3, BIT, 375e-6, VDD)[0] == 4
    # the four zeros and the bit after the pattern
    assert decode(time, high, "10110010", 1e-3, BIT, 375e-6, VDD)[0] == 5


def test_decode_counts_the_last_fall_and_a_stuck_high_end():
    time, wake = keyed_wake("10110011", 1e-3, 80e-6, 140e-6)
    errors, rise, fall = decode(time, wake, "10110011", 1e-3, BIT, 375e-6, VDD)
    assert errors == 0
    assert len(fall) == 3 and max(fall) == pytest.approx(140e-6, abs=2e-6)

    stuck = wake.copy()
    stuck[time >= 1e-3 + 6 * BIT + 80e-6] = VDD
    errors, _, fall = decode(time, stuck, "10110011", 1e-3, BIT, 375e-6, VDD)
    assert errors == 1
    assert len(fall) == 2

    # a record that stops before the bit after the pattern is refused
    with pytest.raises(MeasurementError):
        decode(time[time < 5.3e-3], wake[time < 5.3e-3], "10110011", 1e-3, BIT, 375e-6, VDD)


def test_decode_counts_late_rise_and_extra_edge():
    # a rise later than the sample point misses that bit
    time, wake = keyed_wake("10000000", 1e-3, 400e-6, 10e-6)
    assert decode(time, wake, "10000000", 1e-3, BIT, 375e-6, VDD)[0] == 1

    # a glitch inside a zero bit adds two edges
    time, wake = keyed_wake("10000000", 1e-3, 50e-6, 50e-6)
    wake[(time > 2.2e-3) & (time < 2.21e-3)] = VDD
    assert decode(time, wake, "10000000", 1e-3, BIT, 375e-6, VDD)[0] == 2


def test_decode_inverted_output_fails():
    time, wake = keyed_wake("10110010", 1e-3, 80e-6, 120e-6)
    errors, _, _ = decode(time, VDD - wake, "10110010", 1e-3, BIT, 375e-6, VDD)
    assert errors >= 8


def test_decode_delays_pick_the_worst_in_either_order():
    time, wake = keyed_wake("10100000", 1e-3, 0, 0)
    # first one late, second early, then the reverse
    for late_first in (True, False):
        w = np.zeros_like(time)
        delays = (150e-6, 60e-6) if late_first else (60e-6, 150e-6)
        for bit, delay in zip((0, 2), delays):
            on = 1e-3 + bit * BIT + delay
            w[(time >= on) & (time < 1e-3 + (bit + 1) * BIT + 20e-6)] = VDD
        errors, rise, _ = decode(time, w, "10100000", 1e-3, BIT, 375e-6, VDD)
        assert errors == 0
        assert max(rise) == pytest.approx(150e-6, abs=2e-6)


def test_decode_short_record_fails():
    time = np.arange(0, 3e-3, 1e-6)
    with pytest.raises(MeasurementError):
        decode(time, np.zeros_like(time), "10110010", 1e-3, BIT, 375e-6, VDD)


def test_decode_rejects_bad_pattern():
    time = np.arange(0, 6e-3, 1e-6)
    with pytest.raises(MeasurementError):
        decode(time, np.zeros_like(time), "10x", 1e-3, BIT, 375e-6, VDD)


def test_peak_amplitude_of_a_carrier():
    time = np.arange(0, 100e-6, 0.05e-6)
    centre = np.full_like(time, 0.9)
    signal = centre + 0.3 * np.sin(2 * math.pi * 125e3 * time)
    assert peak_amplitude(time, signal, centre, 0, 100e-6) == pytest.approx(0.3, rel=2e-3)
    assert peak_amplitude(time, 2 * signal - centre, centre, 0, 100e-6) == pytest.approx(0.6, rel=2e-3)


def test_first_crossing_after_a_time():
    time = np.linspace(0, 4, 4001)
    signal = np.sin(2 * math.pi * time)
    assert first_crossing(time, signal, 0.0, -1, after=1.2) == pytest.approx(1.5, abs=1e-3)
    assert first_crossing(time, signal, 2.0, 1) is None


def test_thd_of_known_distortion():
    time = np.arange(0, 12e-3, 1e-6)
    pure = 0.4 * np.sin(2 * math.pi * 500 * time)
    assert thd_db(time, pure, 500, 4) < -80
    # second harmonic at 1% and third at 2%: sqrt(1e-4 + 4e-4) = -33.0 dB
    distorted = pure + 0.004 * np.sin(2 * math.pi * 1000 * time) + 0.008 * np.cos(2 * math.pi * 1500 * time)
    assert thd_db(time, distorted, 500, 4) == pytest.approx(-33.01, abs=0.05)
    # a factor of 2 in the harmonics moves it by 6 dB
    doubled = pure + 0.008 * np.sin(2 * math.pi * 1000 * time) + 0.016 * np.cos(2 * math.pi * 1500 * time)
    assert thd_db(time, doubled, 500, 4) == pytest.approx(-26.99, abs=0.05)


def test_thd_needs_whole_record():
    time = np.arange(0, 3e-3, 1e-6)
    with pytest.raises(MeasurementError):
        thd_db(time, np.sin(2 * math.pi * 500 * time), 500, 4)


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time wake rfin\n 0.0 0.0 0.9\n 1e-6 0.1 1.0\n 2e-6 1.8 0.8\n")
    table = read_table(path)
    assert list(table["wake"]) == [0.0, 0.1, 1.8]
    assert table["rfin"][1] == 1.0


@pytest.mark.parametrize("text", [
    "",
    " time wake\n 0 0\n",
    " time wake\n 0 0\n 1e-6 nan\n 2e-6 1\n",
    " time wake\n 0 0\n 1e-6 abc\n 2e-6 1\n",
    " time wake\n 0 0 0\n 1e-6 1\n 2e-6 1\n",
    " time wake\n 2e-6 0\n 1e-6 1\n 3e-6 1\n",
])
def test_read_table_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")


def test_false_wakes_counts_each_stretch():
    time = np.linspace(0, 1e-3, 1001)
    wake = np.where(((time > 0.2e-3) & (time < 0.3e-3)) | (time > 0.6e-3), 1.8, 0.0)
    count, high = false_wakes(time, wake, 0.1e-3, 0.9e-3, 1.8)
    assert count == 2
    assert high == pytest.approx(0.4e-3, abs=5e-6)
    assert false_wakes(time, wake, 0.65e-3, 0.9e-3, 1.8)[0] == 1
    assert false_wakes(time, wake, 0.35e-3, 0.55e-3, 1.8) == (0, 0.0)


def test_false_wakes_window_outside_the_run():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        false_wakes(time, np.zeros_like(time), 0.5e-3, 2e-3, 1.8)


def ramp_supply(step=0.1e-6, stop=1e-3, ramp=100e-6):
    time = np.arange(0, stop, step)
    return time, np.minimum(time / ramp, 1.0) * VDD


def pulse(time, start, length, level):
    return np.where((time >= start) & (time < start + length), level, 0.0)


def test_supply_false_wakes_counts_a_short_glitch_above_half_the_supply():
    print("one 1 us glitch at 50 us, 0.9 V against 0.45 V of half supply")
    time, supply = ramp_supply()
    wake = pulse(time, 50e-6, 1e-6, 0.9 * VDD / 1.8)
    count, first = supply_false_wakes(time, wake, supply, 0.6, time[-1])
    assert count == 1
    assert first == pytest.approx(50e-6, abs=0.2e-6)


def test_supply_false_wakes_ignores_levels_under_half_the_supply_and_before_the_start():
    time, supply = ramp_supply()
    below = pulse(time, 50e-6, 1e-6, 0.4)
    early = pulse(time, 20e-6, 5e-6, 1.0)
    assert supply_false_wakes(time, below, supply, 0.6, time[-1]) == (0, None)
    assert supply_false_wakes(time, early, supply, 0.6, time[-1]) == (0, None)


def test_supply_false_wakes_counts_each_edge_and_one_already_high():
    time, supply = ramp_supply()
    two = pulse(time, 200e-6, 10e-6, VDD) + pulse(time, 400e-6, 10e-6, VDD)
    count, first = supply_false_wakes(time, two, supply, 0.6, time[-1])
    assert count == 2
    assert first == pytest.approx(200e-6, abs=0.2e-6)
    assert supply_false_wakes(time, two, supply, 0.6, 300e-6)[0] == 1
    high = np.full_like(time, VDD)
    count, first = supply_false_wakes(time, high, supply, 0.6, time[-1])
    assert count == 1
    assert first == pytest.approx(100e-6 * 0.6 / VDD, rel=1e-2)


def test_supply_false_wakes_rejects_a_supply_that_never_rises_and_a_bad_window():
    time, supply = ramp_supply()
    with pytest.raises(MeasurementError):
        supply_false_wakes(time, np.zeros_like(time), supply * 0.2, 0.6, time[-1])
    with pytest.raises(MeasurementError):
        supply_false_wakes(time, np.zeros_like(time), supply, 0.6, time[-1] + 1e-3)
    with pytest.raises(MeasurementError):
        supply_false_wakes(time, np.zeros_like(time), supply, 0.6, 10e-6)


def ramp_to(vdd, step=0.5e-6, stop=1.5e-3, ramp=100e-6):
    time = np.arange(0, stop, step)
    return time, np.minimum(time / ramp, 1.0) * vdd


def brownout(first, second, step=1e-6):
    """A 10 ms ramp to 1.8 V, a brown-out to 1.4 V at 11 ms and a 2 ms return, with the guard letting
    go at first V on the ramp and at second V on the return."""
    time = np.arange(0, 14e-3, step)
    supply = np.interp(time, [0, 10e-3, 11e-3, 11.1e-3, 11.2e-3, 13.2e-3], [0, 1.8, 1.8, 1.4, 1.4, 1.8])
    ramp_release = first / 1.8 * 10e-3
    return_release = 11.2e-3 + (second - 1.4) / 0.4 * 2e-3
    enable = np.where((time >= ramp_release) & (time < 11.05e-3) | (time >= return_release), supply, 0.0)
    return time, supply, enable


@pytest.mark.parametrize("first, second", [(1.55, 1.70), (1.70, 1.55)])
def test_guard_releases_give_the_lowest_supply_in_either_order(first, second):
    print(f"releases at {first} and {second} V")
    time, supply, enable = brownout(first, second)
    releases = guard_releases(time, enable, supply, 0.6)
    assert len(releases) == 2
    assert releases[0][1] == pytest.approx(first, abs=2e-3)
    assert releases[1][1] == pytest.approx(second, abs=2e-3)
    assert lowest_release_supply(releases) == pytest.approx(min(first, second), abs=2e-3)


def test_guard_releases_ignore_a_collapsed_supply():
    print("a dip to 0 V with the enable a few mV above half of nothing")
    time = np.arange(0, 2e-3, 0.2e-6)
    supply = np.where((time > 1e-3) & (time < 1.02e-3), 0.01, 1.8)
    supply[time < 1e-6] = 0.0
    enable = np.where(supply < 0.6, 0.008, 0.0)
    assert guard_releases(time, enable, supply, 0.6) == []
    with pytest.raises(MeasurementError):
        lowest_release_supply([])


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_hold_counts_from_the_level_detector(vdd):
    print(f"level lets go as a 100 us ramp to {vdd} V passes 1.5 V, the guard 450 us later")
    time, supply = ramp_to(vdd)
    letgo_at = 1.5 / vdd * 100e-6
    level = np.where((time < letgo_at) & (supply >= 0.6), supply, 0.0)
    enable = np.where(time >= letgo_at + 450e-6, supply, 0.0)
    release = guard_releases(time, enable, supply, 0.6)[0][0]
    letgo = level_letgo(time, level, supply, 0.6, release)
    assert letgo == pytest.approx(letgo_at, abs=1e-6)
    assert release - letgo == pytest.approx(450e-6, abs=1e-6)


def test_hold_takes_the_last_letgo_before_the_release():
    time, supply = ramp_to(1.8)
    level = np.where((time < 90e-6) | ((time >= 200e-6) & (time < 260e-6)), supply, 0.0)
    enable = np.where(time >= 700e-6, supply, 0.0)
    assert level_letgo(time, level, supply, 0.6, 700e-6) == pytest.approx(260e-6, abs=1e-6)


def test_hold_fails_without_a_letgo_before_the_release():
    time, supply = ramp_to(1.8)
    with pytest.raises(MeasurementError):
        level_letgo(time, np.zeros_like(time), supply, 0.6, 700e-6)
    late = np.where(time < 900e-6, supply, 0.0)
    with pytest.raises(MeasurementError):
        level_letgo(time, late, supply, 0.6, 700e-6)


@pytest.mark.parametrize("first, second", [(50e-6, 300e-6), (300e-6, 50e-6)])
def test_runts_count_the_short_pulses_in_either_order(first, second):
    print(f"pulses of {first * 1e6:g} and {second * 1e6:g} us")
    time, supply = ramp_to(1.8, stop=2e-3)
    wake = pulse(time, 400e-6, first, 1.8) + pulse(time, 1000e-6, second, 1.8)
    lengths = wake_pulses(time, wake, supply, 0.6)
    assert lengths == pytest.approx([first, second], abs=1e-6)
    assert runts(lengths, 100e-6) == 1
    assert runts(lengths, 40e-6) == 0


def test_runts_leave_out_a_collapsed_supply_and_an_unfinished_pulse():
    time, supply = ramp_to(1.8, stop=2e-3)
    supply = np.where((time > 500e-6) & (time < 520e-6), 0.3, supply)
    wake = np.where((time > 500e-6) & (time < 520e-6), 0.25, 0.0) + pulse(time, 1.9e-3, 1e-3, 1.8)
    assert wake_pulses(time, wake, supply, 0.6) == []


def test_wakes_between_counts_stretches_over_the_window():
    time, supply = ramp_to(1.8, stop=2e-3)
    wake = pulse(time, 400e-6, 100e-6, 1.8) + pulse(time, 1.2e-3, 50e-6, 1.8)
    assert wakes_between(time, wake, supply, 0.6, 450e-6, 1e-3) == 1
    assert wakes_between(time, wake, supply, 0.6, 600e-6, 1.1e-3) == 0
    assert wakes_between(time, wake, supply, 0.6, 300e-6, 1.5e-3) == 2
    with pytest.raises(MeasurementError):
        wakes_between(time, wake, supply, 0.6, 1e-3, 3e-3)


def test_rail_excess_on_either_side():
    from waveform import rail_excess
    print("measuring rfin past the rails")
    time = np.linspace(0, 1e-3, 1001)
    supply = np.full_like(time, 1.8)
    low = 0.9 + 1.05 * np.sin(2 * math.pi * 5e3 * time)
    assert rail_excess(time, low, supply, 0, 1e-3) == pytest.approx(0.15, abs=1e-3)
    high = 0.7 + 1.3 * np.sin(2 * math.pi * 5e3 * time)
    assert rail_excess(time, high, supply, 0, 1e-3) == pytest.approx(0.6, abs=1e-3)
    # a swing above the supply, then a deeper one below, read in both orders
    both = np.where(time < 0.5e-3, 2.0, -0.25)
    assert rail_excess(time, both, supply, 0, 1e-3) == pytest.approx(0.25)
    assert rail_excess(time, both[::-1], supply, 0, 1e-3) == pytest.approx(0.25)
    assert rail_excess(time, np.full_like(time, 0.9), supply, 0, 1e-3) == 0.0


def test_rail_excess_follows_the_supply():
    from waveform import rail_excess
    time = np.linspace(0, 1e-3, 1001)
    supply = np.linspace(1.62, 1.98, 1001)
    signal = np.full_like(time, 1.9)
    assert rail_excess(time, signal, supply, 0, 1e-3) == pytest.approx(0.28, abs=1e-3)
    with pytest.raises(MeasurementError):
        rail_excess(time, signal, supply, 0, 2e-3)


def test_terminal_voltage_picks_the_worst_device():
    from waveform import terminal_voltage
    print("measuring terminal voltages of two devices")
    time = np.linspace(0, 1e-3, 101)
    table = {"time": time, "v(a)": np.full_like(time, 1.8), "v(b)": 0.9 + 0.5 * np.sin(2 * math.pi * 2e3 * time),
             "v(c)": np.full_like(time, -0.2)}
    first = {"m1": ("a", "b", "0", "0"), "m2": ("a", "c", "0", "0")}
    assert terminal_voltage(table, first) == (pytest.approx(2.0), "m2")
    second = {"m1": ("c", "a", "0", "0"), "m2": ("b", "0", "b", "b")}
    assert terminal_voltage(table, second) == (pytest.approx(2.0), "m1")
    # the largest difference at any one time, not the spread of each node over time
    spread = {"m3": ("b", "b", "b", "b")}
    assert terminal_voltage(table, spread) == (pytest.approx(0.0), "m3")


def test_terminal_voltage_missing_column_fails():
    from waveform import terminal_voltage
    time = np.linspace(0, 1e-3, 11)
    table = {"time": time, "v(a)": np.zeros_like(time)}
    with pytest.raises(MeasurementError):
        terminal_voltage(table, {"m1": ("a", "missing", "0", "0")})
    with pytest.raises(MeasurementError):
        terminal_voltage(table, {})


def test_level_rise_over_rest():
    from waveform import level_rise
    print("measuring env's rise over its rest level")
    time = np.linspace(0, 2e-3, 2001)
    env = np.where(time < 1e-3, 0.6, 0.6 + 0.3 * (1 - np.exp(-(time - 1e-3) / 1e-4)))
    assert level_rise(time, env, 0.9e-3, 1e-3, 2e-3) == pytest.approx(0.3, abs=1e-3)
    # a spike before the rest window ends is not counted, one after it is
    spiked = env.copy()
    spiked[500] = 5.0
    assert level_rise(time, spiked, 0.9e-3, 1e-3, 2e-3) == pytest.approx(0.3, abs=1e-3)
    spiked[1500] = 1.2
    assert level_rise(time, spiked, 0.9e-3, 1e-3, 2e-3) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(MeasurementError):
        level_rise(time, env, 1e-3, 0.9e-3, 2e-3)
    with pytest.raises(MeasurementError):
        level_rise(time, env, 0.9e-3, 1e-3, 3e-3)


def guarded_record(release_at, settle=(0.9, 0.0), step=1e-6, stop=3e-3, vdd=1.8):
    """A 100 us supply ramp, an enable that rises at each given time, and a level that settles."""
    time = np.arange(0, stop, step)
    supply = np.minimum(time / 100e-6, 1.0) * vdd
    enable = np.zeros_like(time)
    for moment in release_at:
        enable[time >= moment] = supply[time >= moment]
        # reset the enable in the 0.2 ms before the next release
        enable[(time >= moment - 0.2e-3) & (time < moment)] = 0.0
    final, tau = settle
    level = final - 0.02 * np.exp(-time / tau) if tau else np.full_like(time, final)
    return time, level, enable, supply


def test_release_error_reads_the_level_at_the_release():
    time, level, enable, supply = guarded_record([0.4e-3], settle=(0.9, 0.1e-3))
    error, when = release_error(time, level, enable, supply, 0.6)
    assert when == [pytest.approx(0.4e-3, abs=2e-6)]
    assert error == pytest.approx(0.02 * math.exp(-4), rel=0.02)
    print(f"one release, {error * 1e3:.3f} mV from the final level")


def test_release_error_takes_the_worst_release_in_either_order():
    time, _, enable, supply = guarded_record([0.4e-3, 1.5e-3])
    for first, second in ((0.004, 0.001), (0.001, 0.004)):
        level = np.full_like(time, 0.9)
        level[(time > 0.3e-3) & (time < 0.5e-3)] += first
        level[(time > 1.4e-3) & (time < 1.6e-3)] -= second
        error, when = release_error(time, level, enable, supply, 0.6)
        assert len(when) == 2
        assert error == pytest.approx(max(first, second), rel=1e-6)
    print("the worse release wins in both orders")


def test_release_error_ignores_a_dip_to_zero():
    time, level, enable, supply = guarded_record([0.4e-3])
    dip = (time > 1.0e-3) & (time < 1.02e-3)
    supply[dip] = 0.0
    enable[dip] = 1e-3
    enable[(time >= 1.02e-3) & (time < 1.4e-3)] = 0.0
    _, when = release_error(time, level, enable, supply, 0.6)
    assert when == [pytest.approx(0.4e-3, abs=2e-6), pytest.approx(1.4e-3, abs=2e-6)]
    print("no release read inside the dip")


def test_release_error_on_a_ramp_tracks_the_supply():
    time = np.arange(0, 12e-3, 2e-6)
    supply = np.minimum(time / 10e-3, 1.0) * 1.8
    enable = np.where(time > 8e-3, supply, 0.0)
    for offset in (0.0, -0.003, 0.003):
        level = 0.5 * supply + offset * (time < 9e-3)
        error, when = release_error(time, level, enable, supply, 0.6)
        assert when == [pytest.approx(8e-3, abs=3e-6)]
        assert error == pytest.approx(abs(offset), abs=1e-6)
    print("a release on the ramp is judged against half the supply there")


def test_release_error_without_a_release_fails():
    time, level, _, supply = guarded_record([])
    with pytest.raises(MeasurementError):
        release_error(time, level, np.zeros_like(time), supply, 0.6)


def test_release_error_with_a_garbled_level_fails():
    time, level, enable, supply = guarded_record([0.4e-3])
    level[100] = np.nan
    with pytest.raises(MeasurementError):
        release_error(time, level, enable, supply, 0.6)
    with pytest.raises(MeasurementError):
        column({"time": time}, "vcm")
