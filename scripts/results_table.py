#!/usr/bin/env python3
"""Results table for the README from signoff runs' spec/values.csv and spec/table.md.

Usage: results_table.py RUN_NAME CONFIG RUN_FOLDER [CONFIG RUN_FOLDER ...] [--readme README].
Prints a Markdown table with each row's limit, its figure at tt (the range where a
bench prints several, or over the mismatch samples), the worst figure over every
corner with the status that signoff gave it, and the netlist of the core that the
figures come from. With --readme it replaces the part between the lines
<!-- results --> and <!-- /results --> there instead.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path


def tables(config):
    """[table] of a configuration and the files it includes, the innermost first."""
    found = []
    path = Path(config)
    while True:
        data = tomllib.loads(path.read_text())
        found.insert(0, data)
        if "include" not in data:
            return found
        path = Path(data["include"])


def rows(config):
    """[spec row] of a configuration and the files it includes, in order."""
    return [row for data in tables(config) for row in data.get("spec", [])]


INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.MULTILINE | re.IGNORECASE)
CORE_INSTANCE = re.compile(r"^x\S*\s.*\s(olecs|olecs_core)\s*$", re.MULTILINE | re.IGNORECASE)


def instantiates_core(deck):
    """Whether a deck, or a bench library it includes, places the channel or the core."""
    text = Path(deck).read_text()
    for name in INCLUDE.findall(text):
        path = Path(deck).parent / name
        if "cells" not in path.parts and path.exists():
            text += "\n" + path.read_text()
    return bool(CORE_INSTANCE.search(re.sub(r"\n\+", " ", text)))


# logic benches, which simulate no netlist of the core
LOGIC = {"sequencer": "RTL in Icarus", "flow": "routed netlist"}
# command benches that judge the real-number model beside the core; the other command benches that
# list the core simulate its netlist in decks of their own
MODEL = {"model"}


def source(config, row, folder):
    """Which netlist of the core a row's figures come from: its bench's deck must place the
    channel or the core, and the run must have simulated the core extracted. The model's
    command bench simulates the cells it lists beside the model, another command bench that lists
    the core simulates that netlist, and a logic bench none of them."""
    bench = row["figure"].split(".")[0]
    entries = [entry for data in tables(config) for entry in data.get("bench", []) if entry["name"] == bench]
    if len(entries) != 1:
        raise SystemExit(f"results_table: bench {bench} of row {row['name']} is not in {config}")
    entry = entries[0]
    extracted = (Path(folder) / "netlists" / "olecs_core.spice").exists()
    if "command" in entry:
        if "no_corners" in entry:
            if bench not in LOGIC:
                raise SystemExit(f"results_table: no source is known for the logic bench {bench}")
            return LOGIC[bench]
        if "olecs_core" in entry.get("cell", []):
            if bench in MODEL:
                return "model beside the extracted core" if extracted else "model beside the schematic"
            return "extracted core" if extracted else "schematic"
        return "schematic"
    if not instantiates_core(entry["deck"]):
        return "schematic"
    return "extracted core" if extracted else "schematic"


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


def table(runs, run):
    """Markdown table of every row of each (CONFIG, RUN_FOLDER) in runs."""
    lines = [f"Figures from {run}. The netlist column says where a row's figures come from: the extracted core, "
             "the schematic with estimated wire loads, the real-number model beside the extracted core, or the "
             "sequencer's RTL or routed netlist. The shaper and the comparator are schematic throughout.", "",
             "| Row | Limit | At tt | Worst | Where | Status | Netlist |", "|---|---|---|---|---|---|---|"]
    for config, folder in runs:
        values = read_values(Path(folder) / "spec" / "values.csv")
        status = read_status(Path(folder) / "spec" / "table.md")
        for row in rows(config):
            if row["about"] not in status:
                raise SystemExit(f"results_table: row {row['name']} is not in the run's table")
            worst, unit, where, state = status[row["about"]]
            worst = f"{worst} {unit}".strip() if worst else ""
            measured = values.get(row["name"], [])
            netlist = source(config, row, folder) if measured else ""
            state = state.replace(" on the schematic", "")
            lines.append(f"| {row['about']} ({row['name']}) | {limit(row)} | {typical(measured)} | {worst} | {where} | {state} | {netlist} |")
    return "\n".join(lines)


def into_readme(path, text):
    old = Path(path).read_text()
    new, count = re.subn(r"(?s)(<!-- results -->\n).*?(<!-- /results -->)", lambda match: match[1] + text + "\n" + match[2], old)
    if count != 1:
        raise SystemExit(f"results_table: {path} needs exactly one <!-- results --> ... <!-- /results --> block")
    Path(path).write_text(new)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    readme = None
    if "--readme" in arguments:
        at = arguments.index("--readme")
        readme = arguments[at + 1] if at + 1 < len(arguments) else None
        del arguments[at:at + 2]
        if readme is None:
            raise SystemExit(__doc__.split("\n\n")[1])
    if len(arguments) < 3 or len(arguments) % 2 != 1:
        raise SystemExit(__doc__.split("\n\n")[1])
    text = table(list(zip(arguments[1::2], arguments[2::2])), arguments[0])
    if readme:
        into_readme(readme, text)
    else:
        print(text)
