#!/usr/bin/env python3
"""Figures of the extracted core beside the schematic's, from two signoff sim folders.

Usage: pex_table.py SCHEMATIC_RUN EXTRACTED_RUN. Each folder is the --out of one
`signoff sim` of the same benches and corners. Every figure that a bench printed
(name = number in spec/BENCH/CORNER/run.log) under the same name on both is
listed with its change, in the order printed; the rest is named below the table.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")


def figures(log):
    """{name: [value]} in the order the run printed them."""
    found = {}
    for line in Path(log).read_text().splitlines():
        if match := FIGURE.match(line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def runs(folder):
    """{(bench, corner): {name: [value]}} of a signoff sim folder."""
    logs = sorted(Path(folder, "spec").glob("*/*/run.log"))
    if not logs:
        raise SystemExit(f"pex_table: no runs under {folder}/spec")
    found = {}
    for log in logs:
        printed = figures(log)
        if not printed:
            raise SystemExit(f"pex_table: {log} has no figures")
        found[(log.parent.parent.name, log.parent.name)] = printed
    return found


def change(schematic, extracted):
    if schematic == 0:
        return ""
    return f"{(extracted / schematic - 1) * 100:+.1f}%"


def table(schematic_folder, extracted_folder):
    schematic = runs(schematic_folder)
    extracted = runs(extracted_folder)
    if schematic.keys() != extracted.keys():
        raise SystemExit(f"pex_table: the two folders ran different benches or corners: "
                         f"{sorted(schematic.keys() ^ extracted.keys())}")
    lines = ["| Bench | Corner | Figure | Schematic | Extracted | Change |", "|---|---|---|---|---|---|"]
    unpaired = []
    for bench, corner in sorted(schematic):
        before_run, after_run = schematic[bench, corner], extracted[bench, corner]
        for name, before in before_run.items():
            if name not in after_run:
                unpaired.append(f"{bench} {corner} {name} (schematic only)")
                continue
            after = after_run[name]
            if len(before) != len(after):
                raise SystemExit(f"pex_table: {bench} at {corner} printed {name} {len(before)} times "
                                 f"on the schematic and {len(after)} times on the extracted core")
            for old, new in zip(before, after):
                lines.append(f"| {bench} | {corner} | {name} | {old:.5g} | {new:.5g} | {change(old, new)} |")
        unpaired += [f"{bench} {corner} {name} (extracted only)" for name in after_run if name not in before_run]
    if unpaired:
        lines += ["", "Printed on one netlist only: " + ", ".join(unpaired) + "."]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    print(table(*sys.argv[1:]))
