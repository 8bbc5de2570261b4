"""Waveform measurements for the lfwake benches"""

import math

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")

    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")

    table = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"waveform has no column {name}") from None


def crossings(time, signal, level):
    """Times and directions (+1 rising, -1 falling) at which signal crosses level."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
        result.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return result


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"sample time {when:g} s lies outside the run")
    return float(np.interp(when, time, signal))


def decode(time, wake, pattern, start, bit_time, sample_delay, vdd):
    """Decode the wake pin against the sent pattern and the zero bit after it.

    Returns (errors, rise delays, fall delays). A bit is wrong when the pin is on the
    wrong side of vdd/2 at its sample time. Every edge beyond those the pattern needs,
    from the start of the first bit to the end of the record, is one more error.
    """
    if not pattern or any(bit not in "01" for bit in pattern):
        raise MeasurementError(f"bad pattern {pattern!r}")
    sent = pattern + "0"
    end = start + len(sent) * bit_time
    if time[-1] < end:
        raise MeasurementError("the record ends before the bit after the pattern")

    errors = 0
    for index, bit in enumerate(sent):
        level = value_at(time, wake, start + index * bit_time + sample_delay)
        if (level > vdd / 2) != (bit == "1"):
            errors += 1

    edges = [edge for edge in crossings(time, wake, vdd / 2) if edge[0] >= start]
    framed = "0" + sent
    wanted = sum(1 for a, b in zip(framed, framed[1:]) if a != b)
    errors += max(0, len(edges) - wanted)

    rise, fall = [], []
    for index, (before, bit) in enumerate(zip(framed, framed[1:])):
        if before == bit:
            continue
        edge_time = start + index * bit_time
        direction = 1 if bit == "1" else -1
        found = [t for t, d in edges if d == direction and edge_time <= t < edge_time + bit_time]
        if found:
            (rise if direction > 0 else fall).append(found[0] - edge_time)
    return errors, rise, fall


def false_wakes(time, wake, start, stop, vdd):
    """Wake-ups with no field in [start, stop): (count, time high in s).

    Each separate stretch of the pin above vdd/2 is one wake-up, including one already high at start.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"no-field window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    high = np.interp(grid, time, wake) > vdd / 2
    count = int(high[0]) + int(np.count_nonzero(high[1:] & ~high[:-1]))
    return count, float(np.count_nonzero(high[:-1]) * (grid[1] - grid[0]))


def peak_amplitude(time, signal, centre, start, stop):
    """Largest excursion of signal from centre within [start, stop]."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasurementError("empty window")
    return float(np.max(np.abs(signal[window] - centre[window])))


def first_crossing(time, signal, level, direction, after=0.0):
    for when, sense in crossings(time, signal, level):
        if sense == direction and when >= after:
            return when
    return None


def carrier_peak_before(time, signal, centre, when, period):
    """Carrier peak over the last carrier period before a given time."""
    return peak_amplitude(time, signal, centre, when - period, when)


def thd_db(time, signal, frequency, periods, harmonics=9):
    """THD of the last whole periods of signal, from a DFT at each harmonic."""
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasurementError("the record is shorter than the periods asked for")
    grid = np.linspace(start, stop, 64 * periods * harmonics, endpoint=False)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    amplitudes = []
    for harmonic in range(1, harmonics + 1):
        phase = 2 * math.pi * harmonic * frequency * grid
        amplitudes.append(2 * abs(np.mean(samples * np.exp(-1j * phase))))
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    return 20 * math.log10(max(distortion, 1e-30) / fundamental)


def supply_rise(time, supply, level):
    """First time the supply rises past a level."""
    for when, sense in crossings(time, supply, level):
        if sense > 0:
            return when
    raise MeasurementError(f"the supply never rises past {level:g} V")


def above_half_supply(time, signal, supply, start, stop):
    """Samples of [start, stop] and whether signal lies above half the momentary supply at each."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, signal) - 0.5 * np.interp(grid, time, supply)
    return grid, level > 0


def supply_false_wakes(time, wake, supply, start_level, stop):
    """Edges of wake above half the momentary supply, from the supply's first rise past start_level to stop.

    Returns (count, time of the first edge or None). A pin already above half the supply at the
    start counts as one edge. Every sample of the record is read, so a glitch one sample wide counts.
    """
    start = supply_rise(time, supply, start_level)
    grid, high = above_half_supply(time, wake, supply, start, stop)
    edges = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    count = int(high[0]) + len(edges)
    if not count:
        return 0, None
    return count, float(grid[0] if high[0] else grid[edges[0]])


def supply_stretches(time, signal, supply, start_level):
    """Stretches of signal above half the momentary supply while the supply is at or above start_level.

    The window opens when the supply first rises past start_level, and a sample with the supply
    below start_level counts as low, so a collapsed supply makes no stretch. Returns a list of
    (start, stop) sample times, stop None for a stretch still high at the end of the record.
    """
    start = supply_rise(time, supply, start_level)
    grid, high = above_half_supply(time, signal, supply, start, time[-1])
    high &= np.interp(grid, time, supply) >= start_level
    rises = list(np.nonzero(high[1:] & ~high[:-1])[0] + 1)
    falls = list(np.nonzero(~high[1:] & high[:-1])[0] + 1)
    if high[0]:
        rises.insert(0, 0)
    stretches = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        stretches.append((float(grid[rise]), float(grid[later[0]]) if later else None))
    return stretches


def guard_releases(time, enable, supply, start_level):
    """Each release of the guard: (time, supply) where enable rises above half the supply."""
    return [(when, float(np.interp(when, time, supply)))
            for when, _ in supply_stretches(time, enable, supply, start_level)]


def lowest_release_supply(releases):
    """Lowest supply at any of the releases given as (time, supply)."""
    if not releases:
        raise MeasurementError("the guard never let go")
    return min(level for _, level in releases)


def level_letgo(time, level, supply, start_level, release):
    """Time at which the guard's level detector last let go before a release.

    The detector's output lies above half the supply while the supply is below the guard's level.
    """
    falls = [stop for _, stop in supply_stretches(time, level, supply, start_level)
             if stop is not None and stop <= release]
    if not falls:
        raise MeasurementError("the level detector never let go before the release")
    return falls[-1]


def wakes_between(time, wake, supply, start_level, start, stop):
    """Stretches of wake above half the supply that are high at some time in [start, stop)."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    return sum(1 for rise, fall in supply_stretches(time, wake, supply, start_level)
               if rise < stop and (fall is None or fall > start))


def wake_pulses(time, wake, supply, start_level):
    """Lengths of the completed pulses of wake above half the supply."""
    return [stop - start for start, stop in supply_stretches(time, wake, supply, start_level)
            if stop is not None]


def runts(lengths, shortest):
    """Number of pulses shorter than shortest."""
    return sum(1 for length in lengths if length < shortest)


def rail_excess(time, signal, supply, start, stop):
    """How far signal goes above the supply or below 0 V within [start, stop], or 0 when it stays inside."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    window = (time >= start) & (time <= stop)
    above = np.max(signal[window] - supply[window])
    below = np.max(-signal[window])
    return max(0.0, float(above), float(below))


def terminal_voltage(table, devices):
    """Largest voltage between any two terminals of any device: (volts, device name).

    devices maps a device name to its terminal nodes. Node 0 is ground; every other node
    must be a column v(NODE) of the table.
    """
    if not devices:
        raise MeasurementError("no devices to check")
    length = len(column(table, "time"))
    worst, worst_name = -1.0, None
    for name, nodes in sorted(devices.items()):
        waves = [np.zeros(length) if node == "0" else column(table, f"v({node})") for node in nodes]
        stack = np.vstack(waves)
        spread = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
        if spread > worst:
            worst, worst_name = spread, name
    return worst, worst_name


def level_rise(time, signal, rest_start, rest_stop, stop):
    """Largest value of signal from rest_stop to stop, less its mean over [rest_start, rest_stop]."""
    if not time[0] <= rest_start < rest_stop < stop <= time[-1]:
        raise MeasurementError(f"windows {rest_start:g}, {rest_stop:g} and {stop:g} s do not fit the run")
    rest = signal[(time >= rest_start) & (time <= rest_stop)]
    if len(rest) < 2:
        raise MeasurementError("too few samples in the rest window")
    return float(np.max(signal[(time >= rest_stop) & (time <= stop)]) - np.mean(rest))


def releases(time, enable, supply, start_level):
    """Every rise of an enable node above half the supply, while the supply is above start_level.

    The record starts from the supply's first rise past start_level. The supply condition keeps a
    node near 0 V in a dip to 0 V from reading as a release.
    """
    start = supply_rise(time, supply, start_level)
    grid, high = above_half_supply(time, enable, supply, start, time[-1])
    high &= np.interp(grid, time, supply) > start_level
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    return [float(grid[index]) for index in rises]


def release_error(time, signal, enable, supply, start_level):
    """Largest distance of signal from its settled level at any release.

    The settled level is the signal's share of the supply at the end of the record, taken at the
    supply of the release. A release while the supply still ramps is then judged against the level
    that the signal would hold there, and any other release against the end of the record.
    Returns (distance, release times). A record with no release fails.
    """
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(supply)):
        raise MeasurementError("the settling signal or the supply is not finite")
    when = releases(time, enable, supply, start_level)
    if not when:
        raise MeasurementError("the enable never rises above half the supply")
    share = float(signal[-1]) / float(supply[-1])
    return max(abs(value_at(time, signal, moment) - share * value_at(time, supply, moment)) for moment in when), when
