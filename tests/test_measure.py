import math

import numpy as np
import pytest

import measure

VDD = 1.8


def write_record(path, wake, level=0.3, iref=20e-9, step=0.5e-6, stop=5.6e-3):
    time = np.arange(0, stop, step)
    vcm = np.full_like(time, VDD / 2)
    rfin = vcm + level * np.sin(2 * math.pi * 125e3 * time)
    rows = np.column_stack([time, wake(time), rfin, vcm, np.full_like(time, iref)])
    with open(path, "w") as handle:
        handle.write(" time wake rfin vcm iref\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def follow(pattern, rise, fall=None):
    fall = rise if fall is None else fall
    sent = "0" + pattern + "0"

    def wake(time):
        level = np.zeros_like(time)
        for index, bit in enumerate(pattern):
            if bit != "1":
                continue
            begin = 1e-3 + index * 500e-6 + (rise if sent[index] == "0" else 0)
            end = 1e-3 + (index + 1) * 500e-6 + (fall if sent[index + 2] == "0" else 0)
            level[(time >= begin) & (time < end)] = VDD
        return level
    return wake


def run(capsys, argv):
    code = measure.main(argv)
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values


def test_decode_clean(tmp_path, capsys):
    path = tmp_path / "decode.txt"
    write_record(path, follow("10110010", 90e-6))
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert code == 0
    assert values["bit_errors"] == 0
    assert values["rise_us"] == pytest.approx(90, abs=1)
    assert values["fall_us"] == pytest.approx(90, abs=1)
    assert values["pin_peak_v"] == pytest.approx(0.3, rel=0.01)
    assert values["iref_na"] == pytest.approx(20, rel=1e-3)
    assert values["false_wakes"] == 0
    assert values["margin_us"] == pytest.approx(285, abs=1)


@pytest.mark.parametrize("rise,fall", [(60e-6, 210e-6), (210e-6, 60e-6)])
def test_decode_margin_takes_the_later_edge(tmp_path, capsys, rise, fall):
    path = tmp_path / "decode.txt"
    write_record(path, follow("10110010", rise, fall))
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert code == 0 and values["bit_errors"] == 0
    assert values["rise_us"] == pytest.approx(rise * 1e6, abs=1)
    assert values["fall_us"] == pytest.approx(fall * 1e6, abs=1)
    assert values["margin_us"] == pytest.approx(165, abs=1)


def test_decode_counts_false_wake(tmp_path, capsys):
    path = tmp_path / "decode.txt"
    clean = follow("10110010", 90e-6)

    def glitch(time):
        level = clean(time)
        level[(time >= 0.6e-3) & (time < 0.7e-3)] = VDD
        return level

    write_record(path, glitch)
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert code == 0
    assert values["false_wakes"] == 1
    assert values["false_wake_us"] == pytest.approx(100, abs=2)
    assert values["bit_errors"] == 1

    def stuck_high(time):
        level = clean(time)
        level[time < 1e-3] = VDD
        return level

    write_record(path, stuck_high)
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert values["false_wakes"] == 1
    assert values["false_wake_us"] == pytest.approx(500, abs=2)
    assert values["bit_errors"] >= 1


def test_decode_stuck_and_wrong_reference(tmp_path, capsys):
    path = tmp_path / "decode.txt"
    write_record(path, lambda t: np.zeros_like(t))
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert code == 0 and values["bit_errors"] == 4
    assert values["rise_us"] == 500
    assert values["margin_us"] == -125

    write_record(path, follow("10110010", 90e-6), iref=5e-9)
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert values["bit_errors"] == 9


def test_decode_of_another_pattern_with_wake_stuck_after_it(tmp_path, capsys):
    path = tmp_path / "decode.txt"
    write_record(path, follow("11001101", 70e-6, 150e-6))
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD), "--pattern", "11001101"])
    assert code == 0 and values["bit_errors"] == 0
    assert values["fall_us"] == pytest.approx(150, abs=1)

    clean = follow("11001101", 70e-6, 150e-6)

    def stuck(time):
        level = clean(time)
        level[time >= 4.5e-3] = VDD
        return level

    write_record(path, stuck)
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD), "--pattern", "11001101"])
    assert code == 0 and values["bit_errors"] == 1
    assert values["fall_us"] == 500

    # the module's own pattern does not fit this record
    code, values = run(capsys, ["decode", "--wave", str(path), "--vdd", str(VDD)])
    assert values["bit_errors"] >= 2


def test_decode_missing_and_garbled(tmp_path, capsys):
    assert measure.main(["decode", "--wave", str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 1
    path = tmp_path / "decode.txt"
    path.write_text(" time wake rfin\n 0 0 0\n 1e-6 0 0\n 2e-6 0 0\n")
    assert measure.main(["decode", "--wave", str(path), "--vdd", "1.8"]) == 1


def ramp_record(path, up_trip, down_trip, iref=20e-9):
    step = 0.2e-6
    time = np.arange(0, 3.9e-3, step)
    level = np.interp(time, [0, 0.3e-3, 1.8e-3, 1.9e-3, 3.3e-3, 3.4e-3, 3.9e-3],
                      [0.1, 0.1, 0.25, 0.17, 0.03, 0.0, 0.0])
    vcm = np.full_like(time, VDD / 2)
    rfin = vcm + level * np.sin(2 * math.pi * 125e3 * time)
    wake = np.zeros_like(time)
    on = (time > 0.3e-3) & (level >= up_trip) & (time <= 1.8e-3)
    start = time[on][0] if on.any() else time[-1] + 1
    stay = (time >= start) & ((time <= 1.8e-3) | (level > down_trip))
    wake[stay] = VDD
    with open(path, "w") as handle:
        handle.write(" time wake rfin vcm iref\n")
        for row in zip(time, wake, rfin, vcm, np.full_like(time, iref)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_threshold_known_trips(tmp_path, capsys):
    path = tmp_path / "threshold.txt"
    ramp_record(path, 0.180, 0.150)
    code, values = run(capsys, ["threshold", "--wave", str(path), "--vdd", str(VDD)])
    assert code == 0
    assert values["vth_mv"] == pytest.approx(180, abs=1.5)
    assert values["vtl_mv"] == pytest.approx(150, abs=1.5)
    assert values["hyst_mv"] == pytest.approx(30, abs=3)


def test_threshold_release_only_at_zero(tmp_path, capsys):
    path = tmp_path / "threshold.txt"
    ramp_record(path, 0.180, 0.0)
    code, values = run(capsys, ["threshold", "--wave", str(path), "--vdd", str(VDD)])
    assert code == 0
    assert values["vtl_mv"] == pytest.approx(0, abs=2)


def test_threshold_never_rises(tmp_path, capsys):
    path = tmp_path / "threshold.txt"
    ramp_record(path, 0.5, 0.1)
    code, values = run(capsys, ["threshold", "--wave", str(path), "--vdd", str(VDD)])
    assert values["vth_mv"] == 1000


def strong_table(rfin_low, env_top):
    time = np.arange(0, 2e-3, 1e-6)
    vcm = np.full_like(time, 0.9)
    rfin = vcm + (0.9 - rfin_low) * np.sin(2 * math.pi * 125e3 * time) * (time > 1e-3)
    env = np.where(time < 1e-3, 0.65, 0.65 + (env_top - 0.65) * (time > 1.2e-3))
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(rfin)": rfin, "v(vcm)": vcm,
            "v(xdut.env)": env, "v(xdut.drain)": np.full_like(time, 1.0)}


def test_strong_field_figures(capsys):
    print("measuring a strong-field record with a known swing")
    devices = {"xdut.xdetector.xmf": ("xdut.drain", "rfin", "xdut.env", "xdut.env"),
               "xdut.xlimiter.xns": ("vcm", "vcm", "rfin", "0")}
    measure.measure_strong_field(strong_table(-0.2, 0.95), devices)
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert values["rfin_excess_v"] == pytest.approx(0.2, abs=2e-3)
    # the follower's drain at 1.0 V against rfin at -0.2 V
    assert values["terminal_v"] == pytest.approx(2.0, abs=2e-3)
    assert values["env_max_v"] == pytest.approx(0.3, abs=1e-6)


def test_strong_field_missing_node_fails():
    table = strong_table(0.1, 0.9)
    del table["v(xdut.env)"]
    with pytest.raises(measure.MeasurementError):
        measure.measure_strong_field(table, {"m1": ("vcm", "rfin", "vcm", "0")})
