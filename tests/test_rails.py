import numpy as np
import pytest

import rails
from waveform import MeasurementError


def record(pulse_height, pulse_width, vdd=1.8, step=0.1e-6, negative=False):
    time = np.arange(0, 20e-6, step)
    signal = np.full_like(time, vdd / 2)
    inside = (time >= 5e-6) & (time < 5e-6 + pulse_width - 1e-12)
    signal[inside] = -pulse_height if negative else vdd + pulse_height
    return {"time": time, "node": signal, "supply": np.full_like(time, vdd)}


def test_a_node_inside_the_rails_passes():
    lines = []
    rails.check_rails(record(0.0, 0.0), {"node": "xdut.node"}, supply=1.8, report=lines.append)
    assert lines == ["node: at most 0 mV past a rail"]


@pytest.mark.parametrize("negative", [False, True])
def test_a_long_excursion_past_either_rail_fails(negative):
    with pytest.raises(MeasurementError, match="500 mV"):
        rails.check_rails(record(0.5, 3e-6, negative=negative), {"node": "xdut.node"}, supply="supply")


def test_a_short_or_small_excursion_passes():
    rails.check_rails(record(0.5, 0.8e-6), {"node": "xdut.node"}, supply=1.8)
    rails.check_rails(record(0.25, 10e-6), {"node": "xdut.node"}, supply=1.8)


def test_the_rail_follows_the_supply_column():
    table = record(0.0, 0.0)
    table["supply"] = np.where(table["time"] > 10e-6, 0.4, 1.8)
    with pytest.raises(MeasurementError, match="node"):
        rails.check_rails(table, {"node": "xdut.node"}, supply="supply")
    rails.check_rails(table, {"node": "xdut.node"}, supply=1.8)


def test_longest_run_counts_sample_to_sample():
    time = np.arange(10) * 1e-6
    outside = np.array([0, 1, 1, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert rails.longest_run(time, outside) == pytest.approx(4e-6)
    assert rails.longest_run(time, outside[::-1]) == pytest.approx(4e-6)
    assert rails.longest_run(time, np.zeros(10, dtype=bool)) == 0.0


def test_a_node_that_its_cell_exempts_is_left_out(tmp_path):
    (tmp_path / "guard.spice").write_text("* guard\n* z and mem leave the rails during a dip\n"
                                          ".subckt guard vdd vss data z\n.ends\n")
    exempt = rails.exempt_nodes(str(tmp_path), {"xdut.xguard": ("guard", ["vdd", "vss", "xdut.data", "wake"])})
    assert exempt == {"wake", "xdut.xguard.mem"}
    lines = []
    rails.check_rails(record(0.6, 5e-6), {"node": "xdut.xguard.mem"}, supply=1.8, exempt=exempt, report=lines.append)
    assert "not checked" in lines[0]
    with pytest.raises(MeasurementError):
        rails.check_rails(record(0.6, 5e-6), {"node": "xdut.xguard.h"}, supply=1.8, exempt=exempt)


def test_a_missing_column_or_cell_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column"):
        rails.check_rails(record(0.0, 0.0), {"wake": "wake"}, supply=1.8)
    with pytest.raises(MeasurementError, match="no column"):
        rails.check_rails(record(0.0, 0.0), {"node": "node"}, supply="vdd")
    with pytest.raises(MeasurementError, match="no saved node"):
        rails.check_rails(record(0.0, 0.0), {}, supply=1.8)
    with pytest.raises(MeasurementError, match="cannot read"):
        rails.exempt_nodes(str(tmp_path), {"xdut.xguard": ("absent", [])})


def test_receiver_instances_map_paths_to_cells(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\n.subckt top vdd vss a\nxguard vdd vss a inner wake_guard\n"
                   "xcap a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\nxres a vss sky130_fd_pr__res_generic_po\n"
                   "cwire a vss 5f\n.ends\n")
    assert rails.receiver_instances(str(top)) == {"xdut.xguard": ("wake_guard", ["vdd", "vss", "a", "xdut.inner"])}
    (tmp_path / "empty.spice").write_text("* top\n.subckt top a\n.ends\n")
    with pytest.raises(MeasurementError, match="no block"):
        rails.receiver_instances(str(tmp_path / "empty.spice"))
    (tmp_path / "bare.spice").write_text("* top\nxguard a b wake_guard\n")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        rails.receiver_instances(str(tmp_path / "bare.spice"))
