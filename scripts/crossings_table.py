#!/usr/bin/env python3
"""Crossings document from signoff sim runs at the corners that crossings configurations add.

Usage: crossings_table.py RUN_NAME CONFIG FOLDER [CONFIG FOLDER ...] [--corners NAMES]
[--output FILE], or crossings_table.py --names CONFIG, which prints the crossings'
names with commas. The corners are the [[corner]] tables of each CONFIG itself, the
same in every one, or those of them that --corners names, and the rows come from
CONFIG and the files it includes. Each row that its run
(FOLDER) judged gets its worst figure over the crossings, where it was found and how
many crossings it missed, next to the status that signoff gave it, and each crossing
lists the binding rows that it missed. With --output the RST text is written there,
and only when it is complete.
"""

import argparse
import csv
import math
import os
import sys
import textwrap
import tomllib
from pathlib import Path

from results_table import rows


def corners(config):
    found = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not found:
        raise SystemExit(f"crossings_table: {config} adds no [[corner]]")
    return found


def read_values(path):
    """{(row, corner): [value]} from signoff's values.csv."""
    found = {}
    if not Path(path).is_file():
        raise SystemExit(f"crossings_table: no {path}")
    with open(path) as table:
        reader = csv.DictReader(table)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise SystemExit(f"crossings_table: {path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"crossings_table: {path} has a value that is not a number: {line}")
            if math.isnan(value):
                raise SystemExit(f"crossings_table: {path} has nan for {line['row']} at {line['where']}")
            found.setdefault((line["row"], line["where"]), []).append(value)
    return found


def read_status(path):
    """{about: (limit, unit, status)} from signoff's table.md."""
    if not Path(path).is_file():
        raise SystemExit(f"crossings_table: no {path}")
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"crossings_table: {path} is not a signoff table")
    found = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"crossings_table: unexpected line in {path}: {line}")
        about, limit, _, unit, _, _, _, status = cells
        found[about] = (limit, unit, status)
    return found


def views(config, folder):
    """Sentence naming the cells that the run of a configuration simulated extracted and as schematics.

    signoff leaves netlists/CELL.spice for an extracted cell and
    netlists/CELL.schematic.spice for a schematic one.
    """
    files = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not files:
        raise SystemExit(f"crossings_table: no netlists in {folder}")
    schematic = [path.name.removesuffix(".schematic.spice") for path in files if path.name.endswith(".schematic.spice")]
    extracted = [path.name.removesuffix(".spice") for path in files if not path.name.endswith(".schematic.spice")]
    listed = lambda names: names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} extracted from the layout")
    if schematic:
        parts.append(f"{listed(schematic)} as schematics" if len(schematic) > 1 else f"{schematic[0]} as schematic")
    return f"The run of {os.path.relpath(config)} simulated " + ", and ".join(parts) + "."


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def figure(row, values):
    if not values:
        return "not measured"
    value = worst(row, values)
    text = f"{value:.4g}"
    return text if margin(row, value) >= 0 else f"{text} (outside)"


def judged_rows(config, folder, names):
    """The rows of one configuration that its run judged, with their figures, and the names of the others."""
    values = read_values(Path(folder) / "spec" / "values.csv")
    status = read_status(Path(folder) / "spec" / "table.md")
    for name in names:
        if not any(where == name for _, where in values):
            raise SystemExit(f"crossings_table: the run in {folder} has no figures at {name}")
    judged, skipped = [], []
    for row in rows(config):
        if row["about"] not in status:
            skipped.append(row["name"])
            continue
        limit, unit, state = status[row["about"]]
        judged.append({"row": row, "limit": f"{limit} {unit}".strip(), "unit": unit, "status": state,
                       "values": {name: values.get((row["name"], name), []) for name in names}})
    return judged, skipped


def misses(judged, name):
    """Figure text of a judged row at one crossing where it is missed or not measured, else None."""
    values = judged["values"][name]
    if not values:
        return "not measured"
    value = worst(judged["row"], values)
    if margin(judged["row"], value) < 0:
        return f"{value:.4g} {judged['unit']}".strip()
    return None


def row_line(judged, names):
    """Row, limit, worst figure, its crossing, crossings missed and status of a judged row."""
    row = judged["row"]
    measured = [(name, judged["values"][name]) for name in names if judged["values"][name]]
    if measured:
        where = min(measured, key=lambda item: margin(row, worst(row, item[1])))[0]
        figures = [figure(row, judged["values"][where]), where]
    else:
        figures = ["not measured", ""]
    missed = sum(misses(judged, name) is not None for name in names)
    return [f"{row['about']} ({row['name']})", judged["limit"], *figures, str(missed), judged["status"]]


def document(run, runs, chosen=None):
    """The RST text for [(config, folder)] runs, at the chosen crossings or all of them."""
    crossings = corners(runs[0][0])
    for config, _ in runs[1:]:
        if corners(config) != crossings:
            raise SystemExit(f"crossings_table: {config} does not add the same corners as {runs[0][0]}")
    names = [corner["name"] for corner in crossings]
    part = ""
    if chosen is not None:
        unknown = [name for name in chosen if name not in names]
        if unknown or not chosen:
            raise SystemExit(f"crossings_table: {', '.join(unknown) or 'no crossing'} is not a crossing of {runs[0][0]}")
        if len(set(chosen)) < len(names):
            part = f"The run took {len(set(chosen))} of the {len(names)} crossings. "
        crossings = [corner for corner in crossings if corner["name"] in chosen]
        names = [corner["name"] for corner in crossings]
    judged, skipped, netlists = [], [], []
    for config, folder in runs:
        found, left = judged_rows(config, folder, names)
        judged += found
        skipped += left
        netlists.append(views(config, folder))
    if not judged:
        raise SystemExit("crossings_table: no row of the configurations is in the runs' tables")

    binding = [entry for entry in judged if not entry["row"].get("stretch")]
    missed = {name: [f"{entry['row']['name']} ({text})" for entry in binding
                     if (text := misses(entry, name)) is not None] for name in names}
    failing = [name for name in names if missed[name]]
    if failing:
        verdict = (f"Binding rows are missed at {len(failing)} of these {len(names)} crossings, "
                   "as the last column of the first table lists.")
    else:
        verdict = f"Every binding row is met at all {len(names)} of these crossings."
    intro = (f"Generated by scripts/crossings_table.py (make crossings) from {run}, with no mismatch. "
             + part + "A figure is the worst that a bench printed at a crossing, and one marked outside misses its row. "
             + " ".join(netlists))
    corner_body = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                    corner.get("res", "typical"), ", ".join(missed[corner["name"]]) or "none"] for corner in crossings]
    row_body = [row_line(entry, names) for entry in judged]
    lines = ["Corner crossings", "================", "", *textwrap.wrap(intro, 100), "",
             *textwrap.wrap(verdict, 100), "",
             *grid(["Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors",
                    "Binding rows missed"], corner_body), "",
             *grid(["Row", "Limit", "Worst", "Where", "Crossings missed", "Status"], row_body), ""]
    if skipped:
        lines += [*textwrap.wrap("Rows not judged in these runs: " + ", ".join(skipped) + ".", 100), ""]
    return "\n".join(lines)


def grid(header, body):
    """An RST simple table."""
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda line: "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
    return [rule, text(header), rule, *(text(line) for line in body), rule]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    if arguments[:1] == ["--names"]:
        if len(arguments) != 2:
            parser.error("--names takes one CONFIG")
        try:
            print(",".join(corner["name"] for corner in corners(arguments[1])))
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise SystemExit(f"crossings_table: {error!r}")
        return
    parser.add_argument("run")
    parser.add_argument("pairs", nargs="+", metavar="CONFIG FOLDER")
    parser.add_argument("--corners", help="the crossings that the runs took, with commas; all by default")
    parser.add_argument("--output")
    options = parser.parse_args(arguments)
    if len(options.pairs) % 2:
        parser.error("each CONFIG needs its FOLDER")
    runs = list(zip(options.pairs[::2], options.pairs[1::2]))
    chosen = None if options.corners is None else [name for name in options.corners.split(",") if name]
    try:
        text = document(options.run, runs, chosen)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"crossings_table: {error!r}")
    if options.output:
        Path(options.output).write_text(text)
    else:
        print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
