#!/usr/bin/env python3
"""Operating point of every MOS in the channel: run at one corner, or collect the corners into a table.

As signoff's command bench (no arguments) it writes a deck around $SIGNOFF_NETLIST,
runs it, prints the worst saturation margin and writes operating_points.csv in
$SIGNOFF_DIR. With --collect FOLDER CORNERS RUN it turns those files into an RST
document that names the run and begins with the analog devices under 50 mV of
saturation margin at any corner.
"""

import csv
import math
import os
import re
import subprocess
import sys
import textwrap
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


def tight(volts):
    """Whether a margin is under 50 mV, taken to 0.1 mV as the document prints it."""
    return round(volts * 1000, 1) < 50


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
    print(f"devices_below_50mv = {sum(tight(value) for value in judged)}")


def short(name):
    """xdut.xcore.xcsa.xmin1 from m.xdut.xcore.xcsa.xmin1.msky130_fd_pr__pfet_01v8_lvt"""
    return name.split(".", 1)[1].rsplit(".", 1)[0]


def read_corner(folder, corner):
    """{device: row} of the one operating_points.csv that the run left for a corner."""
    files = sorted(Path(folder).rglob(f"{corner}/operating_points.csv")) or sorted(Path(folder).rglob(f"*{corner}*/operating_points.csv"))
    if len(files) != 1:
        raise SystemExit(f"optable: expected one table for {corner} under {folder}, found {len(files)}")
    with open(files[0]) as table:
        reader = csv.DictReader(table)
        if set(reader.fieldnames or ()) != {"device", "model", "role", *COLUMNS, "margin"}:
            raise SystemExit(f"optable: {files[0]} does not have the columns of an operating-point table")
        found = {}
        for row in reader:
            try:
                for column in (*COLUMNS, "margin"):
                    row[column] = float(row[column])
            except (TypeError, ValueError):
                raise SystemExit(f"optable: {files[0]} has a value that is not a number: {row}")
            if not all(math.isfinite(row[column]) for column in (*COLUMNS, "margin")):
                raise SystemExit(f"optable: {files[0]} has a value that is not finite: {row}")
            found[row["device"]] = row
    if not found:
        raise SystemExit(f"optable: {files[0]} holds no device")
    return found


def collect(folder, corners):
    """{corner: {device: row}}, with the same devices at every corner."""
    if not corners:
        raise SystemExit("optable: no corner to collect")
    tables = {corner: read_corner(folder, corner) for corner in corners}
    devices = list(tables[corners[0]])
    for corner in corners[1:]:
        if sorted(tables[corner]) != sorted(devices):
            raise SystemExit(f"optable: the devices at {corner} are not those at {corners[0]}")
    return tables


def tight_devices(tables, corners):
    """[(device, [(corner, margin in mV)])] of the analog devices under 50 mV at any corner."""
    found = []
    for device, first in tables[corners[0]].items():
        if first["role"] != "analog":
            continue
        low = [(corner, tables[corner][device]["margin"] * 1000) for corner in corners if tight(tables[corner][device]["margin"])]
        if low:
            found.append((device, low))
    return found


def grid(head, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(head), rule, *(line(row) for row in rows), rule]


def document(folder, corners, run):
    tables = collect(folder, corners)
    devices = list(tables[corners[0]])
    title = "Operating points of the channel"
    lines = [title, "=" * len(title), ""]

    low = tight_devices(tables, corners)
    where = f"at {', '.join(corners[:-1])} and {corners[-1]}" if len(corners) > 1 else f"at {corners[0]}"
    if low:
        lines += textwrap.wrap(f"Analog devices under 50 mV of saturation margin {where}:", 100) + [""]
        for device, margins in low:
            model = tables[corners[0]][device]["model"].replace("sky130_fd_pr__", "")
            lines.append(f"- {short(device)} ({model}): " + ", ".join(f"{value:.1f} mV at {corner}" for corner, value in margins))
        lines.append("")
    else:
        lines += textwrap.wrap(f"No analog device is under 50 mV of saturation margin {where}.", 100) + [""]
    lines += textwrap.wrap(
        f"Generated by scripts/optable.py (make optable) from {run}, with 5 nA of detector leakage and no "
        "signal. The margin is abs(Vds) - abs(Vdsat) of each transistor. Devices whose role is not analog "
        "(MOS capacitors, switches, the comparator's latch and logic, the filter's MOS resistor) are not "
        "meant to be saturated and are left out of the list.", 100) + [""]

    heading = "Saturation margin at each corner"
    lines += [heading, "-" * len(heading), "", "Margins are in mV, and the devices are in netlist order.", ""]
    rows = [[short(device), tables[corners[0]][device]["model"].replace("sky130_fd_pr__", ""), tables[corners[0]][device]["role"],
             *(f"{tables[corner][device]['margin'] * 1000:.0f}" for corner in corners)] for device in devices]
    lines += [*grid(["Device", "Model", "Role", *corners], rows), ""]

    for corner in corners:
        heading = f"Operating points at {corner}"
        lines += [heading, "-" * len(heading), ""]
        rows = [[short(device), f"{abs(point['id']) * 1e6:.3g}", f"{point['vgs']:.3f}", f"{point['vds']:.3f}",
                 f"{point['vdsat']:.3f}", f"{point['margin'] * 1000:.0f}"]
                for device, point in ((device, tables[corner][device]) for device in devices)]
        lines += [*grid(["Device", "Id (uA)", "Vgs (V)", "Vds (V)", "Vdsat (V)", "Margin (mV)"], rows), ""]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "--collect":
        print(document(sys.argv[2], [corner for corner in sys.argv[3].split(",") if corner], sys.argv[4]), end="")
    elif len(sys.argv) == 1:
        run_corner()
    else:
        raise SystemExit("usage: optable.py, or optable.py --collect FOLDER CORNERS RUN")
