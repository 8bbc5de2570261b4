#!/usr/bin/env python3
"""Datasheet tables and curves"""

import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow_cold", "fast_hot")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
BEGIN = ".. begin generated {name} (scripts/datasheet.py writes this part, do not edit it)"
END = ".. end generated {name}"

# figure sources other than the transistors with the extracted OTA
MODEL_SOURCES = {
    "model_agreement": "model against extracted OTA",
}


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of signoff's spec/values.csv, with each value as a float."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run the sign-off first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path} does not start with {','.join(VALUE_COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path} line {number} has {len(fields)} fields")
            entry = dict(zip(VALUE_COLUMNS, fields))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path} line {number}: '{entry['value']}' is not a number") from None
            rows.append(entry)
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


def read_specs(config):
    """Every [[spec]] of a configuration and the files that it includes, by name."""
    specs = {}
    pending = [config]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            included = data["include"]
            pending += [os.path.join(ROOT, name) for name in (included if isinstance(included, list) else [included])]
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    return specs


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def corner_of(where):
    """The corner name at the start of a values.csv 'where' field."""
    name = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if not name:
        raise DatasheetError(f"no corner in '{where}'")
    return name


def worst_entry(entries, spec):
    """The entry nearest to failing its row: the largest for a lone max, the smallest for a lone min.

    With both bounds, the entry with the least room to either bound.
    """
    def room(entry):
        gaps = []
        if "max" in spec:
            gaps.append(spec["max"] - entry["value"])
        if "min" in spec:
            gaps.append(entry["value"] - spec["min"])
        if not gaps:
            raise DatasheetError(f"row {spec['name']} has no bound")
        return min(gaps)

    return min(entries, key=room)


def summarize(values, specs):
    """Least, typical (tt) and greatest value, and the worst entry, of every row."""
    grouped = {}
    for entry in values:
        grouped.setdefault(entry["row"], []).append(entry)
    summary = []
    for name, entries in grouped.items():
        if name not in specs:
            raise DatasheetError(f"values.csv has row {name}, which no configuration defines")
        spec = specs[name]
        typical = [entry["value"] for entry in entries if corner_of(entry["where"]) == "tt"]
        summary.append({
            "name": name,
            "about": spec.get("about", name),
            "unit": entries[0]["unit"],
            "least": min(entry["value"] for entry in entries),
            "typical": (min(typical), max(typical)) if typical else None,
            "greatest": max(entry["value"] for entry in entries),
            "worst": worst_entry(entries, spec),
            "limit": limit_text(spec),
            "stretch": bool(spec.get("stretch")),
            "source": MODEL_SOURCES.get(name, "model" if spec["figure"].startswith("model.") else "extracted OTA"),
        })
    return summary


def number(value):
    return f"{value:.4g}"


def characteristics_table(summary):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 8 8 8 8 14 20",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Worst at, source",
    ]
    for row in summary:
        typical = row["typical"]
        if typical is None:
            typical_text = ""
        elif typical[0] == typical[1]:
            typical_text = number(typical[0])
        else:
            typical_text = f"{number(typical[0])} to {number(typical[1])}"
        limit = row["limit"] + (" (stretch)" if row["stretch"] else "")
        lines += [
            f"   * - {row['about']}",
            f"     - {number(row['least'])}",
            f"     - {typical_text}",
            f"     - {number(row['greatest'])}",
            f"     - {row['unit']}",
            f"     - {limit}",
            f"     - {row['worst']['where']}, {row['source']}",
        ]
    return "\n".join(lines)


def replace_generated(text, name, body):
    """Put body between the begin and end markers of a generated part."""
    begin, end = BEGIN.format(name=name), END.format(name=name)
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        raise DatasheetError(f"the datasheet has no generated part '{name}'")
    return text[:start] + begin + "\n\n" + body + "\n\n" + text[stop:]


def read_columns(path, wanted):
    """Whitespace-separated columns of an ngspice wrdata file with vector names."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        missing = [name for name in wanted if name not in names]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path} holds no usable table")
    return {name: data[:, names.index(name)] for name in wanted}


def read_record(path, wanted):
    """Columns of a record CSV whose first line is a comment naming its generator."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run make model first")
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("#"):
            raise DatasheetError(f"{path} does not start with its generator's line")
        reader = csv.DictReader(handle)
        missing = [name for name in wanted if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        return list(reader)


def plot_startup(run_folder, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, supply_axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    current_axis = supply_axis.twinx()
    for corner in CORNERS:
        wave = read_columns(os.path.join(run_folder, "spec", "startup", corner, "startup.txt"),
                            ["time", "vdd_v", "iref_a"])
        line, = current_axis.plot(wave["time"] * 1e6, wave["iref_a"] * 1e9, label=corner)
        supply_axis.plot(wave["time"] * 1e6, wave["vdd_v"], color=line.get_color(), linestyle=":")
    supply_axis.set_xlabel("time from the start of the supply ramp (us)")
    supply_axis.set_ylabel("vdd (V), dotted")
    current_axis.set_ylabel("reference output (nA)")
    current_axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "scripts/datasheet.py (make datasheet)"})
    plt.close(figure)
    print(f"wrote {png}")


def plot_response(record, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_record(record, ["corner", "code", "frequency_hz", "transistor_db", "model_db"])
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        points = [row for row in rows if row["corner"] == corner]
        if not points:
            raise DatasheetError(f"{record} has no points at {corner}")
        frequency = np.array([float(row["frequency_hz"]) for row in points])
        transistor = np.array([float(row["transistor_db"]) for row in points])
        model = np.array([float(row["model_db"]) for row in points])
        line, = axis.semilogx(frequency, transistor, label=f"{corner}, code {points[0]['code']}")
        axis.semilogx(frequency, model, color=line.get_color(), linestyle="--")
    axis.axhline(-3.0103, color="grey", linewidth=0.5)
    axis.axvline(4000, color="grey", linewidth=0.5)
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("env to filt (dB), model dashed")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "scripts/datasheet.py (make datasheet)"})
    plt.close(figure)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/datasheet/signoff", help="folder of a whole signoff run")
    parser.add_argument("--config", default="signoff/lfwake.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    options = parser.parse_args(argv)

    try:
        print(f"reading {options.run}/spec/values.csv")
        values = read_values(os.path.join(options.run, "spec", "values.csv"))
        summary = summarize(values, read_specs(options.config))
        with open(options.datasheet) as handle:
            text = handle.read()
        text = replace_generated(text, "characteristics", characteristics_table(summary))
        with open(options.datasheet, "w") as handle:
            handle.write(text)
        print(f"wrote the characteristics of {len(summary)} rows into {options.datasheet}")
        plot_startup(options.run, "doc/startup.png")
        plot_response("doc/filter_response.csv", "doc/filter_response.png")
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
