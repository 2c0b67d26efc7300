#!/usr/bin/env python3
"""Operating point of every MOS in the channel: run at one corner, or collect the corners into a table.

As signoff's command bench (no arguments) it writes a deck around $SIGNOFF_NETLIST,
runs it, prints the worst saturation margin and writes operating_points.csv in
$SIGNOFF_DIR. With --collect FOLDER CORNERS RUN it turns those files into an RST
document that names the run.
"""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("id", "vgs", "vds", "vth", "vdsat")
# Devices that are not meant to be saturated, by instance path. Every other
# transistor is an amplifier, mirror or bias device and is judged.
ROLES = ((r"\.xc\w*\.m", "capacitor"), (r"\.xinject\.", "switch"),
         (r"\.xcomparator\.x(md[lr]|mx[lr]|mo[lr]|mp[ms]|mi[np])\.", "latch or logic"),
         (r"\.xkrum\.xmfilter\.", "resistor"))


def role(name):
    return next((label for pattern, label in ROLES if re.search(pattern, name, re.I)), "analog")


def subcircuits(text):
    """{subcircuit: [(instance, model or subcircuit)]} of a SPICE text."""
    text = re.sub(r"\n\s*\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*$":
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            current.append((head, names[-1].lower()))
    return found


def transistors(circuits, top, path):
    """(ngspice name, kit model) of every kit MOS under the subcircuit top, instance path first."""
    if top not in circuits:
        raise SystemExit(f"optable: no .subckt {top} in the netlist")
    for instance, model in circuits[top]:
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            yield f"m.{path}.{instance}.m{model}", model
        elif model in circuits:
            yield from transistors(circuits, model, f"{path}.{instance}")


def deck(names, header, netlist):
    library = ROOT / "benches" / "lib"
    lines = [f"* Operating points of the channel at {os.environ.get('SIGNOFF_CORNER', 'one corner')}",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'olecs.sp'}",
             *(f".include {library / name}" for name in ("detector.sp", "bias.sp", "harness.sp")),
             "Vsupply supply 0 {vdd}", "Rsupply supply vdd 1",
             ".param leak_na=5 cdet=20p charge_fc=0 tcharge=2u",
             ".param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u",
             ".control", "set num_threads=1", "op"]
    lines += [f"print @{name}[{column}]" for name in names for column in COLUMNS]
    return "\n".join(lines + [".endc", ".end", ""])


def parse(text, names):
    """{device: {column: value}} from ngspice's print lines; every value must be there."""
    values = {}
    for name, column, number in re.findall(r"^@(\S+)\[(\w+)\][ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$", text, re.M):
        values.setdefault(name.lower(), {})[column] = float(number)
    missing = [name for name in names if set(values.get(name.lower(), {})) != set(COLUMNS)]
    if missing:
        raise SystemExit(f"optable: no operating point for {missing[0]} and {len(missing) - 1} more")
    return values


def margin(point):
    """Saturation margin |vds| - |vdsat| in volts."""
    return abs(point["vds"]) - abs(point["vdsat"])


def run_corner():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    found = list(transistors(subcircuits(netlist.read_text() + (ROOT / "cells" / "olecs.sp").read_text()), "olecs", "xdut"))
    if not found:
        raise SystemExit("optable: the channel has no transistors")
    (folder / "optable.sp").write_text(deck([name for name, _ in found], os.environ["SIGNOFF_HEADER"], netlist))
    done = subprocess.run(["ngspice", "-b", "optable.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "optable.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^\s*Error", done.stdout, re.M):
        raise SystemExit(f"optable: ngspice failed, see {folder / 'optable.log'}")
    points = parse(done.stdout, [name for name, _ in found])
    with open(folder / "operating_points.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(("device", "model", "role", *COLUMNS, "margin"))
        for name, model in found:
            point = points[name.lower()]
            writer.writerow((name, model, role(name), *(point[column] for column in COLUMNS), margin(point)))
    judged = [margin(points[name.lower()]) for name, _ in found if role(name) == "analog"]
    print(f"worst_saturation_margin_mv = {min(judged) * 1000:.1f}")
    print(f"devices_below_50mv = {sum(value < 0.05 for value in judged)}")


def short(name):
    """xdut.xcore.xcsa.xmin1 from m.xdut.xcore.xcsa.xmin1.msky130_fd_pr__pfet_01v8_lvt"""
    return name.split(".", 1)[1].rsplit(".", 1)[0]


def collect(folder, corners):
    tables = {}
    for corner in corners:
        files = sorted(Path(folder).rglob(f"{corner}/operating_points.csv")) or sorted(Path(folder).rglob(f"*{corner}*/operating_points.csv"))
        if len(files) != 1:
            raise SystemExit(f"optable: expected one table for {corner} under {folder}, found {len(files)}")
        with open(files[0]) as table:
            tables[corner] = {row["device"]: row for row in csv.DictReader(table)}
    devices = list(next(iter(tables.values())))
    head = ["Device", "Model", "Role"] + [f"{part} {corner}" for corner in corners for part in ("Id (uA)", "Vds (V)", "Vdsat (V)", "Margin (mV)")]
    rows = []
    for device in devices:
        row = [short(device), tables[corners[0]][device]["model"].replace("sky130_fd_pr__", ""), tables[corners[0]][device]["role"]]
        for corner in corners:
            point = tables[corner][device]
            row += [f"{abs(float(point['id'])) * 1e6:.3g}", f"{float(point['vds']):.3f}", f"{float(point['vdsat']):.3f}",
                    f"{float(point['margin']) * 1000:.0f}"]
        rows.append(row)
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def document(folder, corners, run):
    title = "Operating points of the channel"
    return "\n".join([title, "=" * len(title), "",
                      f"Generated by scripts/optable.py (make optable) from {run}, at {' and '.join(corners)}, with",
                      "5 nA of detector leakage and no signal. The margin is abs(Vds) - abs(Vdsat) of each",
                      "transistor. Devices whose role is not analog (MOS capacitors, switches, the comparator's",
                      "latch and logic, the filter's MOS resistor) are not meant to be saturated.", "",
                      collect(folder, corners), ""])


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--collect":
        print(document(sys.argv[2], sys.argv[3].split(","), sys.argv[4]))
    elif len(sys.argv) == 1:
        run_corner()
    else:
        raise SystemExit("usage: optable.py, or optable.py --collect FOLDER CORNERS RUN")
