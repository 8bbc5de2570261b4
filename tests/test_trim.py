import pytest

import run_setup
import trim
from spice import Session, SimulationError, figures


def line(code):
    return 2.0 + 0.125 * code


@pytest.mark.parametrize("target,expected", [(4.0, 16), (4.06, 16), (4.07, 17), (2.0, 0), (1.0, 0), (9.0, 31)])
def test_search_on_a_known_line(target, expected):
    calls = []

    def corner(code):
        calls.append(code)
        return line(code)

    code, value = trim.successive_approximation(corner, target=target)
    assert code == expected
    assert value == line(expected)
    assert len(calls) <= 7


def test_search_rejects_swapped_sense():
    with pytest.raises(SimulationError):
        trim.successive_approximation(lambda c: 10.0 - 0.125 * c, target=4.0)


def test_pin_levels():
    levels = trim.pin_levels(0b10110, 1.8)
    assert levels == {"trim0": 0.0, "trim1": 1.8, "trim2": 1.8, "trim3": 0.0, "trim4": 1.8}


def test_header_at(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp 70\n.param vdd=1.98\n")
    text = run_setup.header_at(header, 27, 1.8)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "70" not in text and "1.98" not in text
    header.write_text("* tt\n.include models\n")
    with pytest.raises(SimulationError):
        run_setup.header_at(header, 27, 1.8)


def test_figures():
    text = "ngspice 3 -> print x\nfc_hz = 4.012e+03\nfoo bar\nq                   =  -1.5e-01\n"
    assert figures(text) == {"fc_hz": 4012.0, "q": -0.15}


def test_session_on_an_rc(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1u\n.end\n")
    with Session(str(deck), str(tmp_path), str(tmp_path / "rc.log")) as session:
        first = figures(session.step(["ac dec 20 1 10k", "meas ac f3 when vdb(out)=-3.0103"]))
        second = figures(session.step(["alter r1 2k", "ac dec 20 1 10k",
                                       "meas ac f3 when vdb(out)=-3.0103"]))
    assert first["f3"] == pytest.approx(159.15, rel=0.01)
    assert second["f3"] == pytest.approx(79.58, rel=0.01)


def test_session_reports_errors(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1u\n.end\n")
    with Session(str(deck), str(tmp_path), str(tmp_path / "rc.log")) as session:
        with pytest.raises(SimulationError):
            session.step(["alter rnothere 2k"])


def test_xhigh_factor_follows_the_kit():
    assert run_setup.xhigh_factor(25, "typ") == pytest.approx(1.0)
    # tc1 = -2.47e-3 and tc2 = 2.7e-6 at the nominal sheet resistance
    assert run_setup.xhigh_factor(70, "typ") == pytest.approx(1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2)
    assert run_setup.xhigh_factor(0, "typ") == pytest.approx(1 + 2.47e-3 * 25 + 2.7e-6 * 25 ** 2)
    assert run_setup.xhigh_factor(70, "high") < run_setup.xhigh_factor(70, "typ") < run_setup.xhigh_factor(70, "low")


def test_restore_coefficient_scales_only_xhigh_bodies():
    netlist = (".subckt ref vdd vss\n"
               "XR1 nr r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100\n"
               "XR2 r1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100\n"
               "XM1 a b c d sky130_fd_pr__nfet_01v8 w=2 l=4\n"
               ".ends\n")
    text, count = run_setup.restore_coefficient(netlist, 70, "typ")
    assert count == 1
    factor = run_setup.xhigh_factor(70, "typ")
    expected = (100 - 0.0592) * factor + 0.0592
    line = text.splitlines()[1]
    assert float(line.split("l=")[1]) == pytest.approx(expected, rel=1e-5)
    assert "sky130_fd_pr__res_high_po w=0.35 l=100\n" in text
    assert "w=2 l=4" in text

    cold, _ = run_setup.restore_coefficient(netlist, 0, "typ")
    assert float(cold.splitlines()[1].split("l=")[1]) > 100 > float(line.split("l=")[1])


class FakeSession:
    def __init__(self, text):
        self.text = text

    def step(self, commands):
        return self.text


@pytest.mark.parametrize("text", ["iref_na = 9.5\n", "iref_na = 41\n", "no figure here\n"])
def test_reference_window_fails_outside(text):
    with pytest.raises(SimulationError):
        run_setup.reference_na(FakeSession(text), run_setup.RECEIVER_PROBE)


@pytest.mark.parametrize("current", [10.5, 20.0, 39.5])
def test_reference_window_passes_inside(current):
    assert run_setup.reference_na(FakeSession(f"iref_na = {current}\n"), run_setup.RECEIVER_PROBE) == current


def test_set_code_drives_each_pin_source():
    commands = trim.set_code(0b00011, 1.62)
    assert commands == ["alter vtrim0 dc=1.62", "alter vtrim1 dc=1.62", "alter vtrim2 dc=0",
                        "alter vtrim3 dc=0", "alter vtrim4 dc=0"]


@pytest.mark.parametrize("name,corner", [("nom", "typ"), ("high", "high"), ("low", "low")])
def test_resistor_corner_from_the_header(name, corner):
    header = f"* x\n.include /kit/continuous/parameters_res_{name}.spice\n.include /kit/models.spice\n"
    assert run_setup.resistor_corner(header) == corner


def test_resistor_corner_must_be_named_once():
    with pytest.raises(SimulationError):
        run_setup.resistor_corner("* x\n.include /kit/models.spice\n")
    with pytest.raises(SimulationError):
        run_setup.resistor_corner("parameters_res_high.spice\nparameters_res_low.spice\n")
