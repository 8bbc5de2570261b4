import math

import numpy as np
import pytest

import supply_events
from spice import SimulationError
from waveform import MeasurementError

BIT = 500e-6


@pytest.mark.parametrize("vdd, level", [(1.8, 1.9), (1.62, 1.72), (1.98, 1.88)])
def test_step_stays_inside_the_supply_range(vdd, level):
    assert supply_events.step_level(vdd) == pytest.approx(level)


def test_step_outside_the_range_fails():
    with pytest.raises(SimulationError):
        supply_events.step_level(2.2)


def test_event_points_run_forward_and_reach_each_floor():
    points = supply_events.event_points(1.8)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    levels = [level for _, level in points]
    for floor in (0.0, 0.8, 1.2, 1.9):
        assert min(abs(level - floor) for level in levels) < 1e-9
    assert times[-1] < supply_events.PATTERN_START - 0.5e-3
    print("the last event settles 0.5 ms before the pattern")


def pattern_table(wake_of, start, vdd=1.8, iref=20e-9, step=0.5e-6):
    time = np.arange(0, start + 9 * BIT + 50e-6, step)
    vcm = np.full_like(time, vdd / 2)
    rfin = vcm + 0.3 * np.sin(2 * math.pi * 125e3 * time)
    return {"time": time, "wake": wake_of(time), "rfin": rfin, "vcm": vcm, "iref": np.full_like(time, iref),
            "supply": np.full_like(time, vdd)}


def follow(pattern, start, delay, vdd=1.8):
    def wake(time):
        level = np.zeros_like(time)
        for index, bit in enumerate(pattern):
            if bit == "1":
                level[(time >= start + index * BIT + delay) & (time < start + (index + 1) * BIT + delay)] = vdd
        return level
    return wake


def test_pattern_after_the_events_is_judged_at_its_own_start(capsys):
    start = supply_events.PATTERN_START
    table = pattern_table(follow("10110010", start, 100e-6), start)
    values = supply_events.judge_pattern(table, 1.8, start)
    out = capsys.readouterr().out
    assert values["bit_errors"] == 0
    assert values["rise_us"] == pytest.approx(100, abs=1)
    assert values["margin_us"] == pytest.approx(275, abs=1)
    assert "bit_errors = 0" in out
    assert "false_wakes" not in out


def test_pattern_judged_at_the_wrong_start_has_errors(capsys):
    start = supply_events.PATTERN_START
    table = pattern_table(follow("10110010", start, 100e-6), start)
    values = supply_events.judge_pattern(table, 1.8, start - 2 * BIT)
    assert values["bit_errors"] > 0


def test_pattern_with_a_missing_column_fails():
    start = supply_events.PATTERN_START
    table = pattern_table(follow("10110010", start, 100e-6), start)
    del table["iref"]
    with pytest.raises(MeasurementError):
        supply_events.judge_pattern(table, 1.8, start)


def test_brownout_falls_under_the_level_and_returns_over_2_ms():
    points = supply_events.brownout_points(1.8)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert min(level for time, level in points if time > 1e-3) == pytest.approx(1.40)
    assert times[-1] - times[-2] == pytest.approx(2e-3)
    assert points[-1][1] == 1.8


def test_burst_dip_lies_inside_the_burst_and_ahead_of_the_pattern():
    start, stop = supply_events.BURST
    dip, floor = supply_events.BURST_DIP
    assert floor == pytest.approx(0.8)
    assert start + 300e-6 < dip < stop - 300e-6
    assert stop + supply_events.BURST_SETTLED < supply_events.PATTERN_START
    points = supply_events.event_points(1.8)
    assert (dip + supply_events.DIP_FALL, 0.8) in points


def test_burst_field_keys_the_burst_then_the_pattern():
    deck = supply_events.burst_field(0.3, "101", 7e-3)
    words = [float(word) for word in deck.split("pwl(")[1].split(")")[0].split()]
    times, levels = words[0::2], words[1::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    on = [time for time, level, before in zip(times[1:], levels[1:], levels) if level == 1 and before == 0]
    assert on == pytest.approx([5.0e-3 + 2e-6, 7e-3 + 2e-6, 8e-3 + 2e-6])
    assert levels[-1] == 0


def test_each_record_names_its_releases():
    wanted = {name: count for name, *_, count in supply_events.runs(1.8)}
    assert wanted == {"events": 5, "ramp_100us": 1, "ramp_10ms": 2}


def test_quiet_windows_leave_out_the_burst():
    time = np.arange(0, 12e-3, 1e-6)
    windows = supply_events.quiet_windows(time, supply_events.PATTERN_START)
    assert windows[0] == (None, supply_events.BURST[0])
    assert windows[1][0] > supply_events.BURST[1]
    assert windows[1][1] == supply_events.PATTERN_START
    assert supply_events.quiet_windows(time, None) == [(None, time[-1])]


def guard_table(enable_from, level_until, vdd=1.8, stop=1.5e-3, step=0.5e-6):
    time = np.arange(0, stop, step)
    supply = np.minimum(time / 100e-6, 1.0) * vdd
    return {"time": time, "supply": supply,
            "enable": np.where(time >= enable_from, supply, 0.0),
            "level": np.where((time < level_until) & (supply >= 0.6), supply, 0.0),
            "wake": np.zeros_like(time)}


def test_hold_after_ramp_runs_from_the_level_to_the_release(capsys):
    table = guard_table(600e-6, 85e-6)
    releases = supply_events.judge_releases("ramp_100us", table, 1)
    assert supply_events.hold_after_ramp(table, releases) == pytest.approx(515e-6, abs=1e-6)


def test_a_missing_release_or_an_extra_one_fails():
    table = guard_table(2e-3, 85e-6)
    with pytest.raises(MeasurementError):
        supply_events.judge_releases("ramp_100us", table, 1)
    table = guard_table(600e-6, 85e-6)
    with pytest.raises(MeasurementError):
        supply_events.judge_releases("ramp_10ms", table, 2)


def test_guard_columns_missing_fail():
    table = guard_table(600e-6, 85e-6)
    releases = supply_events.judge_releases("ramp_100us", table, 1)
    del table["level"]
    with pytest.raises(MeasurementError):
        supply_events.hold_after_ramp(table, releases)
    del table["wake"]
    with pytest.raises(MeasurementError):
        supply_events.count_runts("ramp_100us", table)


def test_count_runts_reads_the_wake_pin():
    table = guard_table(600e-6, 85e-6)
    time = table["time"]
    table["wake"] = np.where((time > 700e-6) & (time < 760e-6), 1.8, 0.0)
    assert supply_events.count_runts("events", table) == 1
    table["wake"] = np.where((time > 700e-6) & (time < 900e-6), 1.8, 0.0)
    assert supply_events.count_runts("events", table) == 0


def test_garbled_guard_column_fails(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("time supply wake rfin vcm enable level iref\n"
                    "0 0 0 0 0 0 0 0\n1e-6 1.8 0 0.9 0.9 0 x1.8 2e-8\n2e-6 1.8 0 0.9 0.9 0 1.8 2e-8\n")
    with pytest.raises(MeasurementError):
        supply_events.read_table(str(path))
