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
