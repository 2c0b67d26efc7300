#!/usr/bin/env python3
"""Results table for the README from a signoff run's spec/values.csv and spec/table.md.

Usage: results_table.py CONFIG RUN_FOLDER RUN_NAME [README]. Prints a Markdown table with
each row's limit, its figure at tt (the range where a bench prints several, or
over the mismatch samples), and the worst figure over every corner with the
status that signoff gave it. With README it replaces the part between the
lines <!-- results --> and <!-- /results --> there instead.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path


def rows(config):
    """[spec row] of a configuration and the files it includes, in order."""
    found = []
    path = Path(config)
    while True:
        data = tomllib.loads(path.read_text())
        found = data.get("spec", []) + found
        if "include" not in data:
            return found
        path = Path(data["include"])


def typical(values):
    """Text for the figures at tt: one value, or the least to the greatest."""
    if not values:
        return "not measured"
    least, greatest = min(values), max(values)
    return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"


def read_values(path):
    found = {}
    with open(path) as table:
        for line in csv.DictReader(table):
            if re.fullmatch(r"tt( sample \d+)?", line["where"]):
                found.setdefault(line["row"], []).append(float(line["value"]))
    return found


def read_status(path):
    """{about: (worst, unit, where, status)} from signoff's table.md."""
    found = {}
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"results_table: unexpected line in {path}: {line}")
        about, _, worst, unit, where, _, _, status = cells
        found[about] = (worst, unit, where, status)
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("min") == row.get("max") is not None:
        return f"exactly {row['min']}{unit}"
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    return f"at least {row['min']}{unit}" if "min" in row else f"at most {row['max']}{unit}"


def table(config, folder, run):
    values = read_values(Path(folder) / "spec" / "values.csv")
    status = read_status(Path(folder) / "spec" / "table.md")
    lines = [f"Figures from {run}. Every figure comes from the schematic with estimated wire loads; none is from an extracted layout yet.", "",
             "| Row | Limit | At tt | Worst | Where | Status |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        if row["about"] not in status:
            raise SystemExit(f"results_table: row {row['name']} is not in the run's table")
        worst, unit, where, state = status[row["about"]]
        worst = f"{worst} {unit}".strip() if worst else ""
        lines.append(f"| {row['about']} ({row['name']}) | {limit(row)} | {typical(values.get(row['name'], []))} | {worst} | {where} | {state} |")
    return "\n".join(lines)


def into_readme(path, text):
    old = Path(path).read_text()
    new, count = re.subn(r"(?s)(<!-- results -->\n).*?(<!-- /results -->)", lambda match: match[1] + text + "\n" + match[2], old)
    if count != 1:
        raise SystemExit(f"results_table: {path} needs exactly one <!-- results --> ... <!-- /results --> block")
    Path(path).write_text(new)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__.split("\n\n")[1])
    text = table(*sys.argv[1:4])
    if len(sys.argv) == 5:
        into_readme(sys.argv[4], text)
    else:
        print(text)
