import pytest

import run_setup
from spice import SimulationError
from waveform import MeasurementError


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/parameters_res_nom.spice\n.temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    return tmp_path


def test_run_bench_passes_the_run_and_returns_zero(signoff_run):
    seen = []
    assert run_setup.run_bench(lambda run: seen.append((run.vdd, run.temp, run.res))) == 0
    assert seen == [(1.62, 0.0, "typ")]


@pytest.mark.parametrize("error", [SimulationError("no corner"), MeasurementError("garbled"), OSError("gone")])
def test_run_bench_fails_on_a_bench_error(signoff_run, error):
    def body(run):
        raise error
    assert run_setup.run_bench(body) == 1


def test_run_bench_refuses_a_missing_figure(signoff_run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CARRIER", raising=False)
    assert run_setup.run_bench(lambda run: None, extra=["carrier"]) == 2


def test_run_bench_fails_on_a_header_with_no_resistor_corner(signoff_run):
    (signoff_run / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    assert run_setup.run_bench(lambda run: None) == 1


def test_guard_start_holds_the_copy_only_on_a_steady_supply():
    steady = run_setup.guard_nodeset("xdut.xguard")
    assert ".ic v(xdut.xguard.tx)={vdd} v(xdut.xguard.t)={vdd}" in steady
    assert ".nodeset v(xdut.xguard.tx)={vdd}" in steady
    ramp = run_setup.guard_nodeset("xdut.xguard", 0)
    assert ".ic" not in ramp and ".nodeset v(xdut.xguard.tx)=0 v(xdut.xguard.t)=0" == ramp
