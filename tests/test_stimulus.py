import decode
import stimulus


def test_key_follows_the_pattern():
    points = [float(word) for word in stimulus.key_pwl("101", start=1e-3, bit_time=0.5e-3, edge=2e-6).split()]
    pairs = list(zip(points[0::2], points[1::2]))
    assert pairs == [(0, 0), (1e-3, 0), (1.002e-3, 1), (1.5e-3, 1), (1.502e-3, 0),
                     (2e-3, 0), (2.002e-3, 1), (2.5e-3, 1), (2.502e-3, 0)]


def test_key_of_a_quiet_pattern():
    assert stimulus.key_pwl("00", start=1e-3, bit_time=0.5e-3) == "0 0"


def test_pin_ties():
    lines = stimulus.pin_ties(0b10010).splitlines()
    assert lines == ["rtrim0 0 trim0 1k", "rtrim1 vdd trim1 1k", "rtrim2 0 trim2 1k",
                     "rtrim3 0 trim3 1k", "rtrim4 vdd trim4 1k"]


def test_refuses_to_run_without_a_carrier(monkeypatch, tmp_path):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_CARRIER", raising=False)
    assert decode.main() == 2
