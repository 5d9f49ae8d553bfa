#!/usr/bin/env python3
"""Write the datasheet's table of figures from a sign-off run's spec/values.csv and the configurations' rows."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# Where each bench's figures come from. Every drawn block is simulated from its extraction wherever
# its configuration gives it a layout: the column and the four periphery leaves in the macro's.
SOURCES = {
    "read_access": "extracted column and periphery",
    "column_read": "extracted column",
    "sa_offset_drawn": "extracted column",
    "decoder_wordline": "extracted row decoder",
    "control_sae": "extracted control",
    "io_flop": "extracted io",
    "power_up": "extracted power block",
    "macro": "extracted column and periphery, gate-level sequencer",
    "macro_short": "extracted column and periphery, gate-level sequencer",
    "wakeup": "extracted column and periphery, sequencer RTL",
    "cell_snm": "schematic",
    "cell_write": "schematic",
    "sa_offset": "schematic",
    "hold_margin": "extracted column and power block",
    "model": "model, against the extracted column and periphery",
    "sequencer": "RTL",
    "sequencer_flow": "routed netlist",
}

COUNTS = {"bits", "failures", "outputs", "violations"}
BEGIN = ".. begin figures table"
END = ".. end figures table"
WHERE = re.compile(r"^(?P<corner>\w+)(?: temp=(?P<temp>-?[0-9.]+))?(?:, .*| sample \d+)?$")
GOAL = re.compile(r"^spec\.(\w+) / spec\.(\w+)$")


class TableError(Exception):
    pass


def load_config(path):
    """Corners, rows and goals of a configuration and the files that it includes, paths taken from the project's root."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    merged = {"corner": [], "spec": [], "goal": []}
    for other in [included] if isinstance(included, str) else included:
        for key, value in load_config(other).items():
            merged[key] += value
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_values(path):
    """{(row, corner, temperature or None): [values]} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for number, record in enumerate(reader, start=2):
            found = WHERE.match(record["where"] or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number: {record['value']!r}")
            if not found or not record["row"]:
                raise TableError(f"{path}:{number}: cannot read the row or its place: {record}")
            key = (record["row"], found["corner"], found["temp"])
            values.setdefault(key, []).append(value)
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def worst(spec, figures):
    """The figure of a row that is furthest from passing: the least of a minimum, the greatest of a maximum."""
    return min(figures) if "min" in spec else max(figures)


def limit_text(spec):
    bound = spec["min"] if "min" in spec else spec["max"]
    word = "at least" if "min" in spec else "at most"
    return f"{word} {bound:g}"


def margin(spec, value):
    return value - spec["min"] if "min" in spec else spec["max"] - value


def met(spec, value):
    return margin(spec, value) >= 0


def number(value, unit=""):
    if unit in COUNTS:
        return f"{value:.0f}"
    if value == 0 or abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def source_of(spec):
    bench = spec["figure"].split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"row {spec['name']}: bench {bench} has no source in SOURCES")
    return SOURCES[bench]


def row_lines(spec, corners, values, run):
    """One line a temperature setting of the row: (label, limit, per-corner figures, worst, corner, margin, status)."""
    temps = [str(temp) for temp in spec.get("at", {}).get("temp", [])] or [None]
    row_corners = spec.get("corners", corners)
    lines = []
    for temp in temps:
        label = spec["name"] + (f", {temp} C" if temp is not None else "")
        figures = {}
        for corner in row_corners:
            found = values.get((spec["name"], corner, temp))
            if found:
                figures[corner] = worst(spec, found)
        if not figures:
            lines.append([label, limit_text(spec), *[""] * len(corners), "not yet run", "", "", source_of(spec), ""])
            continue
        corner = max(figures, key=lambda name: -margin(spec, figures[name]))
        value = figures[corner]
        kind = "stretch, " if spec.get("stretch") else ""
        status = kind + ("met" if met(spec, value) else "not met")
        unit = spec["unit"]
        place = corner + (f", {temp} C" if temp is not None else "")
        lines.append([label, limit_text(spec), *[number(figures[name], unit) if name in figures else "" for name in corners],
                      f"{number(value, unit)} ({place})", f"{number(margin(spec, value), unit)} {unit}", status,
                      source_of(spec), run])
    return lines


def goal_lines(goal, rows, corners, values, run):
    """A ratio goal of two rows, corner by corner, and from the two worst figures as the sign-off takes it."""
    found = GOAL.match(goal["value"])
    if not found:
        raise TableError(f"goal {goal['figure']}: only 'spec.A / spec.B' is read, not {goal['value']!r}")
    top, bottom = (rows[name] for name in found.groups())
    figures = {}
    for corner in corners:
        high, low = values.get((top["name"], corner, None)), values.get((bottom["name"], corner, None))
        if high and low:
            figures[corner] = worst(top, high) / worst(bottom, low)
    label = f"{goal['figure']} (goal)"
    if not figures:
        return [[label, limit_text(goal), *[""] * len(corners), "not yet run", "", "", "", ""]]
    combined = (worst(top, [value for key, found in values.items() if key[0] == top["name"] for value in found])
                / worst(bottom, [value for key, found in values.items() if key[0] == bottom["name"] for value in found]))
    sources = sorted({source_of(top), source_of(bottom)})
    return [[label, limit_text(goal), *[number(figures[name]) if name in figures else "" for name in corners],
             f"{number(combined)} (worst over worst)", number(margin(goal, combined)),
             "met" if met(goal, combined) else "not met", " and ".join(sources), run]]


def table(runs, run_name):
    """rst lines of the whole table. runs: [(configuration, values)]"""
    corners = None
    body = []
    for config, values in runs:
        if corners is None:
            corners = [corner["name"] for corner in config["corner"]]
        rows = {spec["name"]: spec for spec in config["spec"]}
        for spec in config["spec"]:
            body += row_lines(spec, corners, values, run_name)
        for goal in config["goal"]:
            body += goal_lines(goal, rows, corners, values, run_name)
    header = ["Row", "Limit", *corners, "Worst (corner)", "Margin", "Status", "Source", "Run"]
    lines = [
        BEGIN,
        f".. generated by scripts/datasheet_table.py from run {run_name} (do not edit by hand)",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for entries in [header] + body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    lines += ["", END]
    return lines


def replace_between_markers(text, lines):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"the datasheet needs one '{BEGIN}' line and one '{END}' line after it")
    start = text.index(BEGIN)
    stop = text.index(END) + len(END)
    return text[:start] + "\n".join(lines) + text[stop:]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's name, as the datasheet quotes it (for example a commit)")
    parser.add_argument("--table", nargs=2, action="append", metavar=("CONFIG", "VALUES"), required=True,
                        help="a configuration and its run's spec/values.csv; repeat for each configuration")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    options = parser.parse_args(arguments)

    try:
        runs = [(load_config(config), read_values(values)) for config, values in options.table]
        lines = table(runs, options.run)
        text = options.datasheet.read_text() if options.datasheet.is_file() else ""
        options.datasheet.write_text(replace_between_markers(text, lines))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
