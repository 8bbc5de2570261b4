"""Block figures for the Verilog-A model"""

import math

import numpy as np
from scipy.integrate import solve_ivp

from waveform import MeasurementError, crossings

# fold of x^3 - x, where the bistable state loses its other root
FOLD = 2 / (3 * math.sqrt(3))
# least coupling read as rounding rather than a fault, in farads
COUPLING_FLOOR = 1e-15
# share of the boost's peak taken as its end
TAIL = 1e-3


def q_from_overshoot(overshoot):
    """Q of a second-order low-pass with the given step overshoot (a fraction of the step)."""
    if not 0 < overshoot < 1:
        raise MeasurementError(f"overshoot {overshoot:g} gives no Q")
    log = math.log(overshoot)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return 1 / (2 * zeta)


def step_overshoot(time, signal, step_time, quiet=0.01):
    """Overshoot of a step response, as a fraction of the step.

    The level before is the average over the 50 us ahead of step_time and the final level the
    average over the last fifth of the record after the step, whose spread must stay within
    quiet times the step.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.size != signal.size:
        raise MeasurementError("no step record")
    before_window = (time >= step_time - 50e-6) & (time < step_time)
    tail_window = time >= time[-1] - 0.2 * (time[-1] - step_time)
    if not np.any(before_window) or step_time >= time[-1]:
        raise MeasurementError("the record does not span the step")
    before = float(np.mean(signal[before_window]))
    final = float(np.mean(signal[tail_window]))
    step = final - before
    if abs(step) < 1e-6:
        raise MeasurementError("the output did not step")
    tail = signal[tail_window]
    if (tail.max() - tail.min()) > quiet * abs(step):
        raise MeasurementError("the output has not settled by the end of the record")
    after = signal[time > step_time]
    peak = float(after.max() if step > 0 else after.min())
    return (peak - final) / step


def corner_hz(frequency, magnitude):
    """The -3 dB frequency of a low-pass, against its gain at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise MeasurementError("no frequency response")
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("the response is garbled")
    relative = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(relative < -10 * math.log10(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the response never falls by 3 dB")
    i = below[0]
    target = -10 * math.log10(2)
    fraction = (target - relative[i - 1]) / (relative[i] - relative[i - 1])
    log_f = math.log(frequency[i - 1]) + fraction * (math.log(frequency[i]) - math.log(frequency[i - 1]))
    return math.exp(log_f)


def admittance_matrix(first, second):
    """Node admittance matrix from two unit injections.

    first and second are the complex voltages (v1, v2) with 1 A injected at node 1 and at
    node 2 in turn. The matrix is the inverse of the impedance matrix they form.
    """
    impedance = np.array([[first[0], second[0]], [first[1], second[1]]], dtype=complex)
    if not np.all(np.isfinite(impedance)) or abs(np.linalg.det(impedance)) == 0:
        raise MeasurementError("the injection runs give no admittance matrix")
    return np.linalg.inv(impedance)


def filter_capacitance(matrix, frequency, transadmittance):
    """Capacitances of the gm-C filter, from its n1 and out admittance matrix.

    Each OTA couples its two inputs through its divider, which shows in the off-diagonal
    terms beside the transadmittance. That coupling cx sits between n1 and out (OTA2) and
    between in and out (OTA1, with in held by its source), so it is taken out of both
    diagonal terms. OTA2 also feeds out from out itself, so its transadmittance is taken out
    of the out term. Returns (c1, c2, cx, c_out) in farads: c1 and c2 to ground, cx between
    the inputs of each OTA, and c_out the capacitance as read on out.
    """
    omega = 2 * math.pi * frequency
    cx = (-(matrix[0, 1] - transadmittance).imag - (matrix[1, 0] + transadmittance).imag) / (2 * omega)
    c1 = matrix[0, 0].imag / omega - cx
    c_out = matrix[1, 1].imag / omega
    c2 = (matrix[1, 1] - transadmittance).imag / omega - 2 * cx
    if cx < -COUPLING_FLOOR:
        raise MeasurementError(f"negative coupling between the OTA inputs: {cx:g}")
    cx = max(cx, 0.0)
    if c1 <= 0 or c2 <= 0:
        raise MeasurementError(f"negative capacitance read: c1 {c1:g}, c2 {c2:g}")
    return c1, c2, cx, c_out


def excess_pole(low, high, frequency):
    """Pole frequency that gives a transadmittance the phase lag from low to high at frequency."""
    if low == 0 or high == 0:
        raise MeasurementError("no transadmittance")
    lag = -math.remainder(np.angle(high) - np.angle(low), 2 * math.pi)
    if not 0 < lag < math.pi / 2:
        raise MeasurementError(f"phase lag {math.degrees(lag):.2f} degrees gives no pole")
    return frequency / math.tan(lag)


def tanh_range(difference, current, gm):
    """Linear range vl of current = gm vl tanh(difference / vl), least squares on a log grid."""
    difference = np.asarray(difference, dtype=float)
    current = np.asarray(current, dtype=float)
    if difference.size < 5 or difference.size != current.size or gm <= 0:
        raise MeasurementError("no transfer curve to fit")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("the transfer curve is garbled")
    span = float(np.max(np.abs(difference)))
    grid = np.geomspace(span / 50, span * 50, 2001)
    errors = [np.sum((gm * vl * np.tanh(difference / vl) - current) ** 2) for vl in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise MeasurementError("the transfer curve does not fit a tanh")
    return float(grid[best])


def follower_slope(first, second):
    """Subthreshold slope n UT of the follower from two (env, current) operating points."""
    (env1, current1), (env2, current2) = first, second
    if current1 <= 0 or current2 <= 0 or current1 == current2:
        raise MeasurementError("the follower currents give no slope")
    slope = (env1 - env2) / math.log(current2 / current1)
    if not 0.01 < slope < 0.2:
        raise MeasurementError(f"follower slope {slope * 1e3:.1f} mV is not subthreshold")
    return slope


def sink_tilt(first, second):
    """Relative rise of the hold sink per volt of env, from two (env, current) operating points.

    The rise is relative to the current at the lower env.
    """
    (env1, current1), (env2, current2) = sorted([first, second])
    if current1 <= 0 or current2 <= 0 or env1 == env2:
        raise MeasurementError("the sink currents give no tilt")
    tilt = (current2 / current1 - 1) / (env2 - env1)
    if not -1 < tilt < 2:
        raise MeasurementError(f"sink tilt {100 * tilt:.1f} %/V is not that of a current sink")
    return tilt


def ceiling_fit(points, isink):
    """Level above thr at which the ceiling's cascode carries isink, and its volts per e-fold.

    points are two (level above thr, cascode current) operating points, in either order. The
    level falls as the current rises, as on a source follower.
    """
    (current1, level1), (current2, level2) = sorted((current, level) for level, current in points)
    if current1 <= 0 or current2 <= current1 or isink <= 0:
        raise MeasurementError("the cascode currents give no ceiling")
    if level2 >= level1:
        raise MeasurementError("the ceiling does not fall as the cascode current rises")
    cslope = (level1 - level2) / math.log(current2 / current1)
    if not 10e-3 < cslope < 200e-3:
        raise MeasurementError(f"ceiling slope {cslope * 1e3:.1f} mV per e-fold is not that of a subthreshold follower")
    return level1 + cslope * math.log(current1 / isink), cslope


def rail_knee(points, rail, direction):
    """Current of a limiter shunt with rfin at a rail, and its volts per e-fold beyond it.

    points are two (rfin, shunt current) operating points, in either order. direction is +1 for
    the shunt above vdd, whose current rises with rfin, and -1 for the one below vss.
    """
    (beyond1, current1), (beyond2, current2) = sorted((direction * (level - rail), abs(current))
                                                      for level, current in points)
    if beyond2 <= beyond1 or current1 <= 0 or current2 <= current1:
        raise MeasurementError("the shunt current does not rise past the rail")
    slope = (beyond2 - beyond1) / math.log(current2 / current1)
    if not 10e-3 < slope < 200e-3:
        raise MeasurementError(f"shunt slope {slope * 1e3:.1f} mV per e-fold is not that of a subthreshold device")
    return current1 * math.exp(-beyond1 / slope), slope


def node_capacitance(impedance, frequency):
    """Capacitance to ground of a node, from its impedance to a unit current injection."""
    if not np.isfinite(impedance) or impedance == 0:
        raise MeasurementError("the injection gives no impedance")
    capacitance = (1 / impedance).imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasurementError(f"the node reads {capacitance:g} F, not a capacitance")
    return capacitance


def boost_fit(time, vcm, level, capacitance, start=0.0):
    """Boost current, its volts of taper and its switch-off error, from vcm charging a capacitor.

    The charging current is capacitance times the slope of vcm, and the boost is its peak after
    start. Past the peak, the errors below level where the current falls to half and to 0.1 % of
    the peak fit iboost tanh((error - switchoff)/vboost). Returns (iboost, vboost, switchoff).
    """
    time = np.asarray(time, dtype=float)
    vcm = np.asarray(vcm, dtype=float)
    if time.size < 10 or time.size != vcm.size or not np.all(np.isfinite(vcm)):
        raise MeasurementError("no vcm record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the vcm record's time is garbled")
    # pair each step's current with vcm at its middle
    current = capacitance * np.diff(vcm) / np.diff(time)
    vcm = (vcm[1:] + vcm[:-1]) / 2
    time = (time[1:] + time[:-1]) / 2
    after = np.nonzero(time >= start)[0]
    if after.size < 10:
        raise MeasurementError("the record ends before the boost")
    peak_index = after[int(np.argmax(current[after]))]
    iboost = float(current[peak_index])
    if iboost <= 0:
        raise MeasurementError("vcm never charges")

    def error_where(fraction):
        below = np.nonzero(current[peak_index:] < fraction * iboost)[0]
        if below.size == 0:
            raise MeasurementError(f"the boost never falls to {100 * fraction:g} % of its peak")
        index = peak_index + int(below[0])
        share = (fraction * iboost - current[index - 1]) / (current[index] - current[index - 1])
        return level - float(vcm[index - 1] + share * (vcm[index] - vcm[index - 1]))

    half = error_where(0.5)
    tail = error_where(TAIL)
    if tail < 0 or half <= tail:
        raise MeasurementError(f"the boost tapers off at {tail * 1e3:.2f} mV and halves at {half * 1e3:.2f} mV")
    vboost = (half - tail) / (math.atanh(0.5) - math.atanh(TAIL))
    return iboost, vboost, max(tail - vboost * math.atanh(TAIL), 0.0)


def class_a_fit(points):
    """Drive limit and volts of range of idrive tanh(offset/vdrive), from two (offset, current) points.

    The points lie on the same side of zero, in either order.
    """
    (offset1, current1), (offset2, current2) = sorted(points, key=lambda point: abs(point[0]))
    if offset1 == 0 or offset1 * offset2 <= 0 or current1 * offset1 <= 0 or current2 * offset2 <= 0:
        raise MeasurementError("the drive points do not push back toward the level")
    ratio = current2 / current1
    span = offset2 / offset1
    if not 1 < ratio < span:
        raise MeasurementError(f"a drive ratio of {ratio:.3f} over {span:.3f} times the offset fits no tanh")
    low, high = 1e-6 * abs(offset1), 1e3 * abs(offset2)
    for _ in range(200):
        vdrive = math.sqrt(low * high)
        if math.tanh(offset2 / vdrive) / math.tanh(offset1 / vdrive) > ratio:
            high = vdrive
        else:
            low = vdrive
    return current2 / math.tanh(offset2 / vdrive), vdrive


def droop_rate(time, env, start, stop):
    """Falling slope of env over [start, stop] in V/s, from a straight-line fit."""
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 5:
        raise MeasurementError("no droop window")
    slope, intercept = np.polyfit(time[window], env[window], 1)
    fall = env[window][0] - env[window][-1]
    residual = env[window] - (slope * time[window] + intercept)
    if slope >= 0 or fall <= 0:
        raise MeasurementError("env does not droop")
    if np.max(np.abs(residual)) > 0.05 * fall:
        raise MeasurementError("env does not droop in a straight line")
    return -float(slope)


def comparator_trips(time, difference, out, vdd):
    """Offset and half-width of the hysteresis from a slow triangle on the input difference.

    The trips are the input differences at the first rising and first falling crossing of
    out through vdd/2.
    """
    edges = crossings(np.asarray(time), np.asarray(out), vdd / 2)
    rises = [t for t, sense in edges if sense > 0]
    falls = [t for t, sense in edges if sense < 0]
    if not rises or not falls:
        raise MeasurementError("the comparator did not switch both ways")
    rise = float(np.interp(rises[0], time, difference))
    fall = float(np.interp(falls[0], time, difference))
    half = (rise - fall) / 2
    if half <= 0:
        raise MeasurementError(f"the trips are swapped: up at {rise * 1e3:.2f} mV, down at {fall * 1e3:.2f} mV")
    return (rise + fall) / 2, half


def edge_time(time, out, vdd, direction, after=0.0):
    """10 to 90 % time of the first edge of out in the given direction after a time."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    low, high = (0.1 * vdd, 0.9 * vdd) if direction > 0 else (0.9 * vdd, 0.1 * vdd)
    start = [t for t, sense in crossings(time, out, low) if sense == direction and t >= after]
    if not start:
        raise MeasurementError("no edge found")
    stop = [t for t, sense in crossings(time, out, high) if sense == direction and t >= start[0]]
    if not stop:
        raise MeasurementError("the edge does not finish")
    return stop[0] - start[0]


def switch_delay(time, out, vdd, direction, when):
    """Time from when to the first crossing of out through vdd/2 in the given direction."""
    found = [t for t, sense in crossings(np.asarray(time), np.asarray(out), vdd / 2)
             if sense == direction and t >= when]
    if not found:
        raise MeasurementError("the comparator did not switch after the step")
    return found[0] - when


def bistable_time(before, after):
    """Time in units of tau for tau dx/dt = u + x - x^3 to reach x = 0 after a step of its input.

    before and after are the input, offset taken off, in half-widths: the state starts settled
    at u = FOLD before and moves under u = FOLD after, which must switch it.
    """
    if after <= 1 or before >= -1:
        raise MeasurementError(f"a step from {before:g} to {after:g} half-widths does not switch the state")
    roots = np.roots([1, 0, -1, -FOLD * before])
    start = float(min(root.real for root in roots if abs(root.imag) < 1e-9))
    x = np.linspace(start, 0, 20001)
    rate = FOLD * after + x - x ** 3
    return float(np.trapezoid(1 / rate, x))


def bistable_crossing(drive, stop, tau, half, offset):
    """Time at which tau dx/dt = u + x - x^3 takes x up through 0, for an input difference drive(t).

    u is FOLD (drive - offset) / half, and x starts settled at the input drive(0).
    Returns None when x stays below 0 up to stop.
    """
    def rate(t, x):
        return (FOLD * (drive(t) - offset) / half + x - x ** 3) / tau

    roots = np.roots([1, 0, -1, -FOLD * (drive(0.0) - offset) / half])
    start = min(root.real for root in roots if abs(root.imag) < 1e-9)
    if start >= 0:
        raise MeasurementError("the state does not start low")

    def rising(t, x):
        return x[0]
    rising.terminal = True
    rising.direction = 1

    solution = solve_ivp(rate, (0.0, stop), [start], method="LSODA", events=rising,
                         rtol=1e-8, atol=1e-10, max_step=tau)
    if not solution.success:
        raise MeasurementError(f"the state equation did not solve: {solution.message}")
    found = solution.t_events[0]
    return float(found[0]) if found.size else None


def comparator_response(tau, half, offset, swing, rate, edge, lag):
    """Ramp trips and step delays of the model comparator.

    The input difference ramps from -swing to +swing at rate and back, and steps between
    them in edge. lag is the output's own delay after the state passes 0.
    Returns (rising trip, falling trip, rising delay, falling delay).
    """
    stop = 2 * swing / rate

    def ramp(t):
        return -swing + rate * t

    def step(t):
        return -swing + 2 * swing * min(max(t / edge, 0.0), 1.0)

    result = []
    for sign in (1, -1):
        # a falling input is a rising one with the offset mirrored
        crossing = bistable_crossing(ramp, stop, tau, half, sign * offset)
        if crossing is None:
            raise MeasurementError("the model state never switches on the ramp")
        result.append(sign * ramp(crossing + lag))
    for sign in (1, -1):
        crossing = bistable_crossing(step, stop, tau, half, sign * offset)
        if crossing is None:
            raise MeasurementError("the model state never switches on the step")
        result.append(crossing + lag)
    return tuple(result)


def fit_comparator(measured_offset, measured_half, delay, swing, rate, edge, lag, rounds=30):
    """Offset, half-width and tau of the bistable state that give the measured trips and delay.

    The trips are those of a ramp at rate and the delay the mean of both step delays, each
    as the transistors gave them. The state passes its fold slowly on a ramp, so its static
    half-width comes out below the ramp's.
    """
    if measured_half <= 0 or delay <= lag:
        raise MeasurementError("the comparator figures give no fit")
    rise_trip = measured_offset + measured_half
    fall_trip = measured_offset - measured_half
    half = measured_half
    offset = measured_offset
    tau = (delay - lag) / bistable_time((-swing - offset) / half, (swing - offset) / half)
    for _ in range(rounds):
        rise, fall, up, down = comparator_response(tau, half, offset, swing, rate, edge, lag)
        moved_half = (rise_trip - fall_trip - rise + fall) / 2
        moved_offset = (rise_trip + fall_trip - rise - fall) / 2
        scale = (delay - lag) / ((up + down) / 2 - lag)
        half += moved_half
        offset += moved_offset
        tau *= scale
        if half <= 0 or half >= swing:
            raise MeasurementError("the comparator trips give no static half-width")
        if abs(moved_half) < 1e-7 and abs(moved_offset) < 1e-7 and abs(scale - 1) < 1e-5:
            return offset, half, tau
    raise MeasurementError("the comparator fit did not settle")
