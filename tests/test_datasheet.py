import pytest

import datasheet
from datasheet import DatasheetError

SPECS = {
    "filter_corner": {"name": "filter_corner", "figure": "trim.fc_khz", "min": 3.6, "max": 4.4, "about": "corner"},
    "startup": {"name": "startup", "figure": "startup.t90_us", "max": 200, "about": "start-up"},
    "dac_monotonic": {"name": "dac_monotonic", "figure": "dac.min_step_lsb", "min": 0, "about": "dac"},
}


def entry(where, value):
    return {"row": "x", "where": where, "value": value, "unit": "u", "netlist": "schematic"}


def test_values_from_a_known_file():
    values = datasheet.read_values("tests/cases/datasheet_values.csv")
    assert len(values) == 7
    assert values[2] == {"row": "filter_corner", "where": "slow_cold temp=70 vdd=1.98", "value": 3.7949,
                         "unit": "kHz", "netlist": "schematic"}


def test_summary_of_a_known_file():
    values = datasheet.read_values("tests/cases/datasheet_values.csv")
    summary = {row["name"]: row for row in datasheet.summarize(values, SPECS)}
    corner = summary["filter_corner"]
    assert (corner["least"], corner["greatest"]) == (3.7949, 4.2153)
    assert corner["typical"] == (3.8432, 4.2153)
    assert corner["worst"]["where"] == "tt temp=0 vdd=1.62"
    startup = summary["startup"]
    assert startup["typical"] == (55.1, 55.1)
    assert startup["worst"]["value"] == 64.1
    assert startup["limit"] == "at most 200"
    assert startup["source"] == "extracted OTA"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_bound_in_either_order(order):
    entries = [entry("tt", 10.0), entry("fast_hot", 30.0)][::order]
    assert datasheet.worst_entry(entries, SPECS["startup"])["value"] == 30.0
    assert datasheet.worst_entry(entries, SPECS["dac_monotonic"])["value"] == 10.0
    both = [entry("tt", 3.7), entry("fast_hot", 4.35)][::order]
    assert datasheet.worst_entry(both, SPECS["filter_corner"])["value"] == 4.35


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(tmp_path / "none.csv"))
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nstartup,tt,fast,us,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(garbled))
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nstartup,tt,55.1\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(str(short))
    unknown = [dict(entry("tt", 1.0), row="nothing")]
    with pytest.raises(DatasheetError):
        datasheet.summarize(unknown, SPECS)


def test_generated_part_is_replaced_and_needs_its_markers():
    begin = datasheet.BEGIN.format(name="characteristics")
    end = datasheet.END.format(name="characteristics")
    text = f"intro\n\n{begin}\n\nold\n\n{end}\n\nafter\n"
    result = datasheet.replace_generated(text, "characteristics", "new")
    assert "old" not in result and "new" in result and result.endswith(f"{end}\n\nafter\n")
    with pytest.raises(DatasheetError):
        datasheet.replace_generated("no markers", "characteristics", "new")


def test_startup_columns_are_checked(tmp_path):
    wave = tmp_path / "startup.txt"
    wave.write_text(" time vdd_v iref_a\n 0 0 0\n 1e-6 0.1 1e-9\n")
    columns = datasheet.read_columns(str(wave), ["time", "iref_a"])
    assert list(columns["iref_a"]) == [0.0, 1e-9]
    with pytest.raises(DatasheetError):
        datasheet.read_columns(str(wave), ["time", "current"])
    wave.write_text(" time vdd_v iref_a\n 0 0 zero\n")
    with pytest.raises(DatasheetError):
        datasheet.read_columns(str(wave), ["time", "iref_a"])
