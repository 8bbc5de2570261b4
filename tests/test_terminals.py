import os

import pytest

from terminals import load_cells, mos_on_nets, read_subcircuits, terminal_nodes
from waveform import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "terminals")


def test_devices_on_input_nets_through_the_hierarchy():
    print("finding the devices on in and ret of the small receiver")
    cells = load_cells(CASES, "top")
    found = mos_on_nets(cells, "top", ["vdd", "0", "rfin", "vcm", "out"], "xdut", ["rfin", "vcm"])
    assert found == {
        "xdut.xshunt.xm1": ("vcm", "xdut.xshunt.g", "rfin", "xdut.xshunt.w"),
        "xdut.xshunt.xinner.xp1": ("vcm", "xdut.xshunt.g", "vdd", "vdd"),
        "xdut.xbuffer.xma": ("out", "rfin", "0", "0"),
    }
    assert terminal_nodes(found) == ["out", "rfin", "vcm", "vdd", "xdut.xshunt.g", "xdut.xshunt.w"]


def test_devices_on_one_net_only():
    cells = load_cells(CASES, "top")
    found = mos_on_nets(cells, "top", ["vdd", "0", "rfin", "vcm", "out"], "xdut", ["vcm"])
    assert sorted(found) == ["xdut.xshunt.xinner.xp1", "xdut.xshunt.xm1"]


def test_wrong_port_count_fails():
    cells = load_cells(CASES, "top")
    with pytest.raises(MeasurementError):
        mos_on_nets(cells, "top", ["vdd", "0", "rfin"], "xdut", ["rfin"])


def test_missing_cell_file_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top a b\nx1 a b missing\n.ends\n")
    with pytest.raises(MeasurementError):
        load_cells(str(tmp_path), "top")


@pytest.mark.parametrize("text", [
    ".subckt top a b\nXM1 a b a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt top a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n",
    "XM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "top.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        cells = read_subcircuits(str(path))
        mos_on_nets(cells, "top", ["x", "y"], "xdut", ["x"])


def test_receiver_cells_hold_the_limiter_and_the_detector():
    from measure import input_devices
    found = input_devices()
    print(f"{len(found)} devices on rfin and vcm")
    assert found["xdut.xdetector.xmf"][1] == "rfin"
    assert any(name.startswith("xdut.xlimiter.") for name in found)
