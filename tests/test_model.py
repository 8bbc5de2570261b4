import math
import os
import re

import numpy as np
import pytest

import model
import model_measure as mm
from model_blocks import Blocks, reference_loaded
from spice import SimulationError
from waveform import MeasurementError, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8


def second_order_step(q, f0=4e3, start=0.5e-3, stop=2e-3, size=50e-3, points=30001):
    time = np.linspace(0, stop, points)
    zeta = 1 / (2 * q)
    omega = 2 * math.pi * f0
    damped = omega * math.sqrt(1 - zeta ** 2)
    t = np.clip(time - start, 0, None)
    phase = math.acos(zeta)
    response = 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    return time, 0.6 + size * response


def second_order_gain(frequency, q, f0=4e3):
    x = frequency / f0
    return 1 / np.sqrt((1 - x ** 2) ** 2 + (x / q) ** 2)


# Q from overshoot and step

@pytest.mark.parametrize("q", [0.6, 0.7071, 0.77, 1.09])
def test_q_from_overshoot_known(q):
    zeta = 1 / (2 * q)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert mm.q_from_overshoot(overshoot) == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("overshoot", [0.0, -0.05, 1.2])
def test_q_from_overshoot_refuses(overshoot):
    with pytest.raises(MeasurementError):
        mm.q_from_overshoot(overshoot)


@pytest.mark.parametrize("q,size", [(0.77, 50e-3), (1.09, 50e-3), (0.77, -50e-3)])
def test_step_gives_q(q, size):
    time, signal = second_order_step(q, size=size)
    assert mm.q_from_overshoot(mm.step_overshoot(time, signal, 0.5e-3)) == pytest.approx(q, rel=0.01)


def test_step_refuses_unsettled_and_flat():
    time, signal = second_order_step(0.77, stop=0.7e-3)
    with pytest.raises(MeasurementError):
        mm.step_overshoot(time, signal, 0.5e-3)
    with pytest.raises(MeasurementError):
        mm.step_overshoot(time, np.full_like(time, 0.6), 0.5e-3)
    with pytest.raises(MeasurementError):
        mm.step_overshoot([], [], 0.5e-3)


# corner from a response

@pytest.mark.parametrize("q", [0.7071, 0.77])
def test_corner_of_second_order(q):
    frequency = np.geomspace(100, 1e5, 151)
    x2 = (1 - 1 / (2 * q * q)) + math.sqrt((1 - 1 / (2 * q * q)) ** 2 + 1)
    expected = 4e3 * math.sqrt(x2)
    assert mm.corner_hz(frequency, second_order_gain(frequency, q)) == pytest.approx(expected, rel=2e-3)


def test_corner_refuses_flat_and_garbled():
    frequency = np.geomspace(100, 1e5, 151)
    with pytest.raises(MeasurementError):
        mm.corner_hz(frequency, np.ones_like(frequency))
    with pytest.raises(MeasurementError):
        mm.corner_hz(frequency[::-1], second_order_gain(frequency, 0.77))
    with pytest.raises(MeasurementError):
        mm.corner_hz(frequency[:2], [1.0, 0.5])


# capacitance solve

def injections(c1, c2, g1, g2, frequency=4e3, loss=0.5e-9, cx=0.0):
    omega = 2 * math.pi * frequency
    coupling = 1j * omega * cx
    matrix = np.array([[1j * omega * c1 + coupling + loss, g1 - coupling],
                       [-g2 - coupling, 1j * omega * c2 + 2 * coupling + g2]])
    impedance = np.linalg.inv(matrix)
    return (impedance[0, 0], impedance[1, 0]), (impedance[0, 1], impedance[1, 1])


def test_capacitance_solve_known():
    transadmittance = 67e-9 / complex(1, 4 / 48.0)
    first, second = injections(4.08e-12, 2.15e-12, transadmittance, transadmittance)
    c1, c2, cx, c_out = mm.filter_capacitance(mm.admittance_matrix(first, second), 4e3, transadmittance)
    assert c1 == pytest.approx(4.08e-12, rel=1e-6)
    assert c2 == pytest.approx(2.15e-12, rel=1e-6)
    assert cx == pytest.approx(0, abs=1e-18)
    assert c_out == pytest.approx(2.15e-12 + transadmittance.imag / (2 * math.pi * 4e3), rel=1e-6)
    assert c_out < c2


def test_capacitance_solve_separates_the_input_coupling():
    transadmittance = 67e-9 / complex(1, 4 / 48.0)
    first, second = injections(3.94e-12, 1.95e-12, transadmittance, transadmittance, cx=87e-15)
    c1, c2, cx, c_out = mm.filter_capacitance(mm.admittance_matrix(first, second), 4e3, transadmittance)
    assert cx == pytest.approx(87e-15, rel=1e-6)
    assert c1 == pytest.approx(3.94e-12, rel=1e-6)
    assert c2 == pytest.approx(1.95e-12, rel=1e-6)
    assert c_out == pytest.approx(1.95e-12 + 2 * 87e-15 + transadmittance.imag / (2 * math.pi * 4e3), rel=1e-6)


def test_capacitance_solve_refuses_negative_coupling():
    transadmittance = 67e-9 / complex(1, 4 / 48.0)
    first, second = injections(3.94e-12, 1.95e-12, transadmittance, transadmittance, cx=-87e-15)
    with pytest.raises(MeasurementError):
        mm.filter_capacitance(mm.admittance_matrix(first, second), 4e3, transadmittance)


def test_capacitance_solve_moves_with_a_unit():
    transadmittance = 67e-9 / complex(1, 4 / 48.0)
    first, second = injections(2.8e-12, 3.4e-12, transadmittance, transadmittance)
    c1, c2, _, _ = mm.filter_capacitance(mm.admittance_matrix(first, second), 4e3, transadmittance)
    assert c1 == pytest.approx(2.8e-12, rel=1e-6)
    assert c2 == pytest.approx(3.4e-12, rel=1e-6)


def test_capacitance_solve_swapped_injections_read_wrong():
    transadmittance = 67e-9 / complex(1, 4 / 48.0)
    first, second = injections(4.08e-12, 2.15e-12, transadmittance, transadmittance)
    try:
        c1, c2, _, _ = mm.filter_capacitance(mm.admittance_matrix(second, first), 4e3, transadmittance)
    except MeasurementError:
        return
    assert c1 != pytest.approx(4.08e-12, rel=0.05) or c2 != pytest.approx(2.15e-12, rel=0.05)


def test_capacitance_solve_refuses_singular():
    with pytest.raises(MeasurementError):
        mm.admittance_matrix((1 + 1j, 2 + 2j), (1 + 1j, 2 + 2j))
    with pytest.raises(MeasurementError):
        mm.admittance_matrix((complex("nan"), 1), (1, 2))


# transconductor

@pytest.mark.parametrize("sign", [1, -1])
def test_excess_pole_known(sign):
    high = 67e-9 / complex(1, 4e3 / 48e3)
    assert mm.excess_pole(sign * 67e-9, sign * high, 4e3) == pytest.approx(48e3, rel=1e-6)


def test_excess_pole_refuses_lead():
    with pytest.raises(MeasurementError):
        mm.excess_pole(67e-9, 67e-9 * complex(1, 0.05), 4e3)


@pytest.mark.parametrize("vlin", [0.17, 0.34, 0.68])
def test_tanh_range_known(vlin):
    difference = np.linspace(-0.8, 0.8, 161)
    current = 67e-9 * vlin * np.tanh(difference / vlin)
    assert mm.tanh_range(difference, current, 67e-9) == pytest.approx(vlin, rel=0.01)


def test_tanh_range_refuses_garbled():
    difference = np.linspace(-0.8, 0.8, 161)
    current = 67e-9 * 0.34 * np.tanh(difference / 0.34)
    current[40] = np.nan
    with pytest.raises(MeasurementError):
        mm.tanh_range(difference, current, 67e-9)
    with pytest.raises(MeasurementError):
        mm.tanh_range(difference[:3], current[:3], 67e-9)


# detector

@pytest.mark.parametrize("order", [1, -1])
def test_follower_slope_known(order):
    slope = 35.4e-3
    points = [(0.67 - slope * math.log(current / 15e-9), current) for current in (15e-9, 30e-9)]
    assert mm.follower_slope(*points[::order]) == pytest.approx(slope, rel=1e-6)


def test_follower_slope_refuses_wrong_sign_and_zero():
    with pytest.raises(MeasurementError):
        mm.follower_slope((0.67, 15e-9), (0.69, 30e-9))
    with pytest.raises(MeasurementError):
        mm.follower_slope((0.67, 0.0), (0.64, 30e-9))


def test_droop_known():
    time = np.linspace(0, 200e-6, 401)
    env = np.where(time < 120e-6, 1.17, 1.17 - 7.15e3 * (time - 120e-6))
    assert mm.droop_rate(time, env, 130e-6, 160e-6) == pytest.approx(7.15e3, rel=1e-6)


def test_droop_refuses_rise_and_empty_window():
    time = np.linspace(0, 200e-6, 401)
    with pytest.raises(MeasurementError):
        mm.droop_rate(time, 0.67 + 7e3 * time, 130e-6, 160e-6)
    with pytest.raises(MeasurementError):
        mm.droop_rate(time, 0.67 - 7e3 * time, 300e-6, 400e-6)


# comparator

def test_comparator_trips_from_case():
    table = read_table(os.path.join(CASES, "model_triangle.txt"))
    offset, half = mm.comparator_trips(table["time"], table["difference"], table["trip"], VDD)
    assert offset == pytest.approx(0.8e-3, abs=0.2e-3)
    assert half == pytest.approx(12.4e-3, abs=0.2e-3)


def test_comparator_trips_refuse_swapped_and_stuck():
    table = read_table(os.path.join(CASES, "model_triangle.txt"))
    with pytest.raises(MeasurementError):
        mm.comparator_trips(table["time"], table["difference"], VDD - table["trip"], VDD)
    with pytest.raises(MeasurementError):
        mm.comparator_trips(table["time"], table["difference"], np.zeros_like(table["time"]), VDD)


def test_garbled_case_fails():
    with pytest.raises(MeasurementError):
        read_table(os.path.join(CASES, "model_garbled.txt"))


def test_edge_and_delay_of_rc():
    time = np.linspace(0, 20e-6, 20001)
    tau = 0.2e-6
    start = 5e-6
    out = np.where(time < start, 0.0, VDD * (1 - np.exp(-(time - start) / tau)))
    assert mm.edge_time(time, out, VDD, +1) == pytest.approx(tau * math.log(9), rel=1e-3)
    assert mm.switch_delay(time, out, VDD, +1, 4e-6) == pytest.approx(1e-6 + tau * math.log(2), rel=1e-3)
    with pytest.raises(MeasurementError):
        mm.edge_time(time, out, VDD, -1)
    with pytest.raises(MeasurementError):
        mm.switch_delay(time, out, VDD, -1, 0.0)


def test_bistable_time_matches_state_equation():
    tau, half, offset = 7e-6, 10e-3, 0.0
    crossing = mm.bistable_crossing(lambda t: -40e-3 if t <= 0 else 40e-3, 1e-3, tau, half, offset)
    assert crossing == pytest.approx(tau * mm.bistable_time(-4.0, 4.0), rel=1e-3)
    with pytest.raises(MeasurementError):
        mm.bistable_time(-4.0, 0.5)


@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_comparator_fit_recovers_state(offset):
    tau, half = 7.5e-6, 10.3e-3
    swing, rate, edge, lag = 40e-3, 40.0, 1e-6, 0.136e-6
    rise, fall, up, down = mm.comparator_response(tau, half, offset, swing, rate, edge, lag)
    assert rise > offset + half and fall < offset - half
    fitted = mm.fit_comparator((rise + fall) / 2, (rise - fall) / 2, (up + down) / 2, swing, rate, edge, lag)
    assert fitted == pytest.approx((offset, half, tau), rel=1e-3)


def test_comparator_fit_refuses_swapped_trips():
    with pytest.raises(MeasurementError):
        mm.fit_comparator(0.0, -12e-3, 8e-6, 40e-3, 40.0, 1e-6, 0.136e-6)


# model decks and figures

def test_decode_figures_without_reference(tmp_path):
    time = np.arange(0, 5.6e-3, 0.5e-6)
    sent = "0" + "10110010" + "0"
    wake = np.zeros_like(time)
    for index, bit in enumerate("10110010"):
        if bit == "1":
            begin = 1e-3 + index * 500e-6 + (120e-6 if sent[index] == "0" else 0)
            end = 1e-3 + (index + 1) * 500e-6 + (200e-6 if sent[index + 2] == "0" else 0)
            wake[(time >= begin) & (time < end)] = VDD
    vcm = np.full_like(time, VDD / 2)
    rfin = vcm + 0.3 * np.sin(2 * math.pi * 125e3 * time)
    result = model.decode_figures({"time": time, "wake": wake, "rfin": rfin, "vcm": vcm}, VDD)
    assert result["bit_errors"] == 0
    assert result["rise_us"] == pytest.approx(120, abs=1)
    assert result["fall_us"] == pytest.approx(200, abs=1)
    with pytest.raises(MeasurementError):
        model.decode_figures({"wake": wake}, VDD)


def test_env_rise_over_the_rest_level():
    time = np.arange(0, 5.6e-3, 0.5e-6)
    env = np.full_like(time, 0.66)
    env[(time > 1.2e-3) & (time < 1.5e-3)] = 0.66 + 0.277
    env[(time > 3.0e-3) & (time < 3.1e-3)] = 0.66 + 0.21
    assert model.env_rise({"time": time, "env": env}) == pytest.approx(0.277, abs=1e-9)
    with pytest.raises(MeasurementError):
        model.env_rise({"time": time[time < 0.95e-3], "env": env[time < 0.95e-3]})
    with pytest.raises(MeasurementError):
        model.env_rise({"time": time})


@pytest.mark.parametrize("swap", [False, True])
def test_combine_carriers_takes_worst(swap):
    low = {"bit_errors": 0, "rise_us": 130.0, "fall_us": 140.0}
    high = {"bit_errors": 1, "rise_us": 85.0, "fall_us": 225.0}
    if swap:
        low, high = dict(low, rise_us=85.0), dict(high, rise_us=130.0)
    result = model.combine_carriers({0.3: dict(low, env_max_v=0.228), 0.8: dict(high, env_max_v=0.277, pin_peak_v=0.768)})
    assert result["env_max_0v3_v"] == 0.228 and result["env_max_0v8_v"] == 0.277
    assert result["pin_peak_0v8_v"] == 0.768 and "pin_peak_0v3_v" not in result
    assert result["model_bit_errors"] == 1
    assert result["rise_us"] == 130.0
    assert result["fall_us"] == 225.0
    assert result["fall_0v3_us"] == 140.0 and result["fall_0v8_us"] == 225.0
    with pytest.raises(MeasurementError):
        model.combine_carriers({})


def test_mim_area_follows_the_netlist():
    text = open(os.path.join(CASES, "model_filter_cell.spice")).read()
    assert model.mim_area_ff(text, "n1") == pytest.approx(2 * 25 * 25.05 * 2, rel=1e-9)
    assert model.mim_area_ff(text, "out") == pytest.approx((25 * 25.05 + 2 * 25 * 16.15) * 2, rel=1e-9)
    with pytest.raises(MeasurementError):
        model.mim_area_ff(text, "in")


def block_figures():
    """Block figures of one corner, near those of tt."""
    return dict(code=13, temp=27.0, vdd=1.8, gm=66.7e-9, vlin=0.338, pole=48.5e3, c1=4.08e-12, c2=2.15e-12, cx=87e-15,
                c_out_read=1.93e-12, env_off=0.6726, vcm=0.9, isink=15.5e-9, tilt=0.2, hold=2.17e-12, slope=35.4e-3,
                ceiling=0.2135, cslope=36.2e-3, cdrain=0.571e-12, env_ceiling=0.2012,
                thr_offset=87e-3, ramp_offset=0.1e-3, ramp_half=12.6e-3, cmp_offset=0.1e-3, cmp_half=10.3e-3,
                cmp_tau=7.5e-6, rout=19.6e3, edge=0.43e-6, delay=8.3e-6, fc_transistor=4.03e3,
                q_transistor=0.766, ineg=1.52e-6, sneg=46.1e-3, ipos=1.38e-6, spos=44.7e-3,
                vcm_ratio=0.4988, vcm_drive=3.1e-9, vcm_vdrive=31e-3, vcm_boost=225e-6, vcm_vboost=0.105,
                vcm_switchoff=2.2e-3)


def test_model_parameters_carry_the_figures():
    figures = block_figures()
    lines = model.model_parameters(Blocks(**figures))
    assert "c1=4.08e-12" in lines["filter"] and "c2=2.15e-12" in lines["filter"]
    assert "vgs=0.2274" in lines["detector"] and "offset=0.087" in lines["detector"]
    assert "half=0.0103" in lines["comparator"] and "tau=7.5e-06" in lines["comparator"]
    assert "ceiling=0.2135" in lines["detector"] and "cdrain=5.71e-13" in lines["detector"]
    assert "ineg=1.52e-06" in lines["limiter"] and "spos=0.0447" in lines["limiter"]
    assert "iboost=0.000225" in lines["vcm"] and "idrive=3.1e-09" in lines["vcm"]


def test_verilog_a_keeps_to_continuous_time():
    source = open(os.path.join(ROOT, "model", "lfwake.va")).read()
    code = re.sub(r"//.*", "", source)
    for banned in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "above"):
        assert not re.search(rf"\b{banned}\s*\(", code), banned
    modules = re.findall(r"\bmodule\s+(\w+)", code)
    assert sorted(modules) == ["lfwake_comparator", "lfwake_detector", "lfwake_filter", "lfwake_limiter", "lfwake_vcm"]


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


# hold sink against env

@pytest.mark.parametrize("order", [1, -1])
def test_sink_tilt_known(order):
    points = [(0.67, 15.0e-9), (0.97, 15.9e-9)][::order]
    assert mm.sink_tilt(*points) == pytest.approx(0.2, rel=1e-9)


def test_sink_tilt_sign():
    assert mm.sink_tilt((0.67, 15.0e-9), (0.97, 14.1e-9)) == pytest.approx(-0.2, rel=1e-9)


def test_sink_tilt_refuses_bad_points():
    with pytest.raises(MeasurementError):
        mm.sink_tilt((0.67, 15e-9), (0.67, 16e-9))
    with pytest.raises(MeasurementError):
        mm.sink_tilt((0.67, 0.0), (0.97, 16e-9))
    with pytest.raises(MeasurementError):
        mm.sink_tilt((0.67, 15e-9), (0.97, 30e-9))



# env ceiling and drain

@pytest.mark.parametrize("order", [1, -1])
def test_ceiling_of_a_known_follower(order):
    ceiling, cslope, isink = 0.21, 0.036, 15e-9

    def point(current):
        return (ceiling - cslope * math.log(current / isink), current)

    points = [point(17e-9), point(122e-9)][::order]
    found_ceiling, found_slope = mm.ceiling_fit(points, isink)
    assert found_ceiling == pytest.approx(ceiling, abs=1e-9)
    assert found_slope == pytest.approx(cslope, rel=1e-9)


def test_ceiling_moves_with_the_sink():
    points = [(0.20, 15e-9), (0.20 - 0.036 * math.log(8), 120e-9)]
    low, _ = mm.ceiling_fit(points, 15e-9)
    high, _ = mm.ceiling_fit(points, 7.5e-9)
    assert high - low == pytest.approx(0.036 * math.log(2), rel=1e-9)


def test_ceiling_refuses_bad_points():
    with pytest.raises(MeasurementError):
        mm.ceiling_fit([(0.20, 15e-9), (0.25, 120e-9)], 15e-9)
    with pytest.raises(MeasurementError):
        mm.ceiling_fit([(0.20, 15e-9), (0.18, 15e-9)], 15e-9)
    with pytest.raises(MeasurementError):
        mm.ceiling_fit([(0.20, 0.0), (0.18, 120e-9)], 15e-9)
    with pytest.raises(MeasurementError):
        mm.ceiling_fit([(0.20, 15e-9), (-0.80, 120e-9)], 15e-9)


@pytest.mark.parametrize("capacitance", [0.55e-12, 1.1e-12])
def test_node_capacitance_known(capacitance):
    omega = 2 * math.pi * 125e3
    impedance = 1 / complex(0.4e-6, omega * capacitance)
    assert mm.node_capacitance(impedance, 125e3) == pytest.approx(capacitance, rel=1e-9)


def test_node_capacitance_refuses_inductive_and_garbled():
    omega = 2 * math.pi * 125e3
    with pytest.raises(MeasurementError):
        mm.node_capacitance(1 / complex(0.4e-6, -omega * 0.55e-12), 125e3)
    with pytest.raises(MeasurementError):
        mm.node_capacitance(complex("nan"), 125e3)
    with pytest.raises(MeasurementError):
        mm.node_capacitance(0j, 125e3)


# limiter knees

def shunt_point(level, rail, direction, current, slope):
    return (level, direction * current * math.exp(direction * (level - rail) / slope))


@pytest.mark.parametrize("order", [1, -1])
def test_rail_knee_above_vdd(order):
    points = [shunt_point(level, 1.8, 1, 1.4e-6, 0.044) for level in (1.8, 1.9)][::order]
    current, slope = mm.rail_knee(points, 1.8, +1)
    assert current == pytest.approx(1.4e-6, rel=1e-9)
    assert slope == pytest.approx(0.044, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_rail_knee_below_vss(order):
    points = [shunt_point(level, 0.0, -1, 1.6e-6, 0.047) for level in (0.0, -0.1)][::order]
    current, slope = mm.rail_knee(points, 0.0, -1)
    assert current == pytest.approx(1.6e-6, rel=1e-9)
    assert slope == pytest.approx(0.047, rel=1e-9)


def test_rail_knee_from_points_off_the_rail():
    points = [shunt_point(level, 0.0, -1, 1.6e-6, 0.047) for level in (-0.05, -0.15)]
    current, _ = mm.rail_knee(points, 0.0, -1)
    assert current == pytest.approx(1.6e-6, rel=1e-9)


def test_rail_knee_refuses_the_wrong_rail_and_flat_points():
    points = [shunt_point(level, 1.8, 1, 1.4e-6, 0.044) for level in (1.8, 1.9)]
    with pytest.raises(MeasurementError):
        mm.rail_knee(points, 1.8, -1)
    with pytest.raises(MeasurementError):
        mm.rail_knee([(1.8, 1.4e-6), (1.9, 1.4e-6)], 1.8, +1)
    with pytest.raises(MeasurementError):
        mm.rail_knee([(1.8, 0.0), (1.9, 1.4e-6)], 1.8, +1)
    with pytest.raises(MeasurementError):
        mm.rail_knee([(1.8, 1.4e-6), (2.8, 2.8e-6)], 1.8, +1)


def test_decode_deck_holds_the_limiter_and_integrates_by_gear():
    figures = block_figures()
    deck = model.decode_deck(Blocks(**figures), 0.8)
    assert re.search(r"(?m)^nlimiter vdd 0 rfin vcm limiter_model ineg=1.52e-06 ", deck)
    assert re.search(r"(?m)^ndetector rfin vcm env thr detector_model .*ceiling=0.2135", deck)
    assert re.search(r"(?m)^\.options method=gear$", deck)
    assert re.search(r"(?m)^nvcm vdd 0 vcm vcm_model ratio=0.4988 .*switchoff=0.0022$", deck)
    assert not re.search(r"(?m)^[bvr]\S*\s", deck.split("* model vcm bias")[1])


# vcm bias

def charging_record(iboost=225e-6, vboost=0.105, switchoff=2.2e-3, level=0.8979, capacitance=10e-9):
    time = np.arange(0, 400e-6, 0.02e-6)
    vcm = np.zeros_like(time)
    for index in range(1, time.size):
        error = level - vcm[index - 1]
        current = iboost * math.tanh(max(error - switchoff, 0) / vboost) if time[index] > 80e-6 else 0.0
        vcm[index] = vcm[index - 1] + current * (time[index] - time[index - 1]) / capacitance
    return time, vcm


def test_boost_of_a_known_taper():
    time, vcm = charging_record()
    iboost, vboost, switchoff = mm.boost_fit(time, vcm, 0.8979, 10e-9)
    assert iboost == pytest.approx(225e-6, rel=0.01)
    assert vboost == pytest.approx(0.105, rel=0.02)
    assert switchoff == pytest.approx(2.2e-3, abs=0.1e-3)


def test_boost_scales_with_the_capacitor():
    time, vcm = charging_record(capacitance=20e-9)
    assert mm.boost_fit(time, vcm, 0.8979, 20e-9)[0] == pytest.approx(225e-6, rel=0.01)
    assert mm.boost_fit(time, vcm, 0.8979, 10e-9)[0] == pytest.approx(112.5e-6, rel=0.01)


def test_boost_refuses_a_falling_or_garbled_record():
    time, vcm = charging_record()
    with pytest.raises(MeasurementError):
        mm.boost_fit(time, vcm[::-1], 0.8979, 10e-9)
    with pytest.raises(MeasurementError):
        mm.boost_fit(time, np.where(time > 300e-6, np.nan, vcm), 0.8979, 10e-9)
    with pytest.raises(MeasurementError):
        mm.boost_fit(time[:5], vcm[:5], 0.8979, 10e-9)
    with pytest.raises(MeasurementError):
        mm.boost_fit(time, vcm, 0.8979 - 10e-3, 10e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_class_a_drive_known(order, sign):
    points = [(sign * offset, sign * 3.1e-9 * math.tanh(offset / 31e-3)) for offset in (10e-3, 50e-3)][::order]
    idrive, vdrive = mm.class_a_fit(points)
    assert idrive == pytest.approx(3.1e-9, rel=1e-6)
    assert vdrive == pytest.approx(31e-3, rel=1e-6)


def test_class_a_drive_refuses_wrong_sign_and_no_tanh():
    with pytest.raises(MeasurementError):
        mm.class_a_fit([(10e-3, -1e-9), (50e-3, -3e-9)])
    with pytest.raises(MeasurementError):
        mm.class_a_fit([(10e-3, 1e-9), (50e-3, 0.9e-9)])
    with pytest.raises(MeasurementError):
        mm.class_a_fit([(10e-3, 1e-9), (50e-3, 6e-9)])
    with pytest.raises(MeasurementError):
        mm.class_a_fit([(-10e-3, -1e-9), (50e-3, 3e-9)])


# reference and its loads in the block decks

def test_reference_loaded_leaves_only_the_used_output_on_a_wire():
    text = reference_loaded("iref_lim")
    assert "xreference vdd 0 iref_dac iref_det iref_cmp iref_grd iref_vcm iref_lim ptat_reference" in text
    assert "cwire_lim iref_lim 0 5f" in text
    assert "xllim" not in text
    assert text.count("sky130_fd_pr__nfet_01v8") == 5
    assert "xlvcm iref_vcm iref_vcm 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4" in text
    other = reference_loaded("iref_vcm")
    assert "cwire_vcm iref_vcm 0 5f" in other and "xlvcm" not in other and "xllim iref_lim" in other


def test_reference_loaded_refuses_an_unknown_output():
    with pytest.raises(SimulationError):
        reference_loaded("iref_osc")
