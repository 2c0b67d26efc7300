#!/usr/bin/env python3
"""Datasheet of the channel from sign-off runs: doc/datasheet.md and its plots.

Usage: datasheet.py CHANNEL_RUN CORE_RUN CURVES_RUN SCURVE_RUN OUTPUT PICTURES
CHANNEL_RUN and CORE_RUN are `signoff run` folders of signoff/olecs.toml and
signoff/olecs_core.toml (the gain curves and the supply rejection sweeps come from
the first), CURVES_RUN a `signoff sim` folder of the pulse and noise_cdet benches at
the corners, SCURVE_RUN one of the scurve bench, OUTPUT the Markdown file and PICTURES
the folder of its PNG plots. Each run folder holds commit.txt, the commit that it was made of.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_hot": "ss, 1.62 V, 85 C", "ss_cold": "ss, 1.62 V, -40 C",
              "ff_hot": "ff, 1.98 V, 85 C", "ff_cold": "ff, 1.98 V, -40 C"}
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(path):
    """[(name, value)] of a bench log in the order printed; a missing log fails."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet: no log {path}")
    found = []
    for line in path.read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            value = float(match[2])
            if value != value or value in (float("inf"), float("-inf")):
                raise SystemExit(f"datasheet: {path} prints {match[1]} without a number")
            found.append((match[1], value))
    return found


def pairs(path, first, second):
    """[(first, second)] from a log that prints the two figures together, in order."""
    found = figures(path)
    names = [name for name, _ in found if name in (first, second)]
    values = [value for name, value in found if name in (first, second)]
    if not names or names != [first, second] * (len(names) // 2) or len(names) % 2:
        raise SystemExit(f"datasheet: {path} does not print {first} and {second} in pairs")
    return list(zip(values[0::2], values[1::2]))


def one(path, name):
    values = [value for found, value in figures(path) if found == name]
    if len(values) != 1:
        raise SystemExit(f"datasheet: {path} prints {name} {len(values)} times, not once")
    return values[0]


def waveform(path):
    """(time in us, mV) columns of a pulse file written by the pulse bench."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet: no waveform {path}")
    times, levels = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise SystemExit(f"datasheet: short line in {path}: {line}")
        times.append(float(words[-2]))
        levels.append(float(words[-1]))
    if len(times) < 10:
        raise SystemExit(f"datasheet: {path} holds no waveform")
    return times, levels


def rejection(path):
    """(kHz, dB) columns of a sweep file written by the psrr bench, frequencies rising."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet: no rejection sweep {path}")
    frequencies, levels = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            frequency, level = float(words[-2]), float(words[-1])
        except (IndexError, ValueError):
            raise SystemExit(f"datasheet: unreadable line in {path}: {line}") from None
        if not (math.isfinite(frequency) and math.isfinite(level)) or frequency <= 0:
            raise SystemExit(f"datasheet: {path} holds a point that is not a number: {line}")
        if frequencies and frequency <= frequencies[-1]:
            raise SystemExit(f"datasheet: the frequencies of {path} do not rise at {line}")
        frequencies.append(frequency)
        levels.append(level)
    if len(frequencies) < 2:
        raise SystemExit(f"datasheet: {path} holds no sweep")
    return frequencies, levels


def worst_rejection(path):
    """(dB, kHz) of the least rejection in a sweep file, the higher frequency on a tie as in the bench."""
    frequencies, levels = rejection(path)
    index = max(range(len(levels)), key=lambda point: (-levels[point], frequencies[point]))
    return levels[index], frequencies[index]


def commit(folder):
    """The commit that a run folder was made of, from the commit.txt that the Makefile writes."""
    path = Path(folder) / "commit.txt"
    if not path.is_file():
        raise SystemExit(f"datasheet: {folder} does not say which commit it was made of")
    words = path.read_text().split()
    if len(words) != 1:
        raise SystemExit(f"datasheet: {path} does not hold one commit")
    return words[0]


def netlist(folder):
    return "extracted core" if (Path(folder) / "netlists" / "olecs_core.spice").exists() else "schematic core"


def corner_log(folder, bench, corner, name="run.log"):
    return Path(folder) / "spec" / bench / corner / name


# plots
def plot(picture, title, xlabel, ylabel, draw):
    """One small plot: draw(axes) puts the curves in, and the frame is the same for every plot."""
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    draw(axes)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)


def plot_pulses(curves, picture):
    def draw(axes):
        for corner in CORNERS:
            times, levels = waveform(corner_log(curves, "pulse", corner, "pulse.txt"))
            axes.plot(times, levels, label=CONDITIONS[corner], linewidth=1.2)
        axes.set_xlim(-1, 10)
    plot(picture, "Shaped pulse, 5 fC with 5 nA of leakage", "time after the charge (us)",
         "shout above baseline (mV)", draw)


def plot_gain(channel_run, picture):
    def draw(axes):
        for corner in CORNERS:
            points = pairs(corner_log(channel_run, "gain", corner), "charge_fc", "gain_mv_fc")
            axes.plot(*zip(*points), marker="o", label=CONDITIONS[corner], linewidth=1.2)
        axes.axhspan(15, 25, color="green", alpha=0.08, label="specified range")
        axes.set_xscale("log")
    plot(picture, "Charge gain against charge, 5 nA of leakage", "charge (fC)", "gain (mV/fC)", draw)


def plot_enc(curves, picture):
    def draw(axes):
        for corner in CORNERS:
            points = pairs(corner_log(curves, "noise_cdet", corner), "cdet_pf", "enc_e")
            axes.plot(*zip(*points), marker="o", label=CONDITIONS[corner], linewidth=1.2)
        axes.axhline(1000, color="red", linewidth=0.8, linestyle="--", label="specified limit at 20 pF")
    plot(picture, "ENC against detector capacitance, 5 nA, 1 us peaking", "detector capacitance (pF)",
         "ENC (electrons rms)", draw)


def rejection_limit(config="signoff/olecs.toml"):
    """The supply_rejection row's bound in dB, so that the plot follows the specification."""
    found = [row["min"] for row in results_table.rows(config) if row["name"] == "supply_rejection"]
    if len(found) != 1:
        raise SystemExit(f"datasheet: {config} has no single supply_rejection row with a minimum")
    return found[0]


def plot_rejection(channel_run, picture):
    def draw(axes):
        for corner in CORNERS:
            frequencies, levels = rejection(corner_log(channel_run, "psrr", corner, "psrr.txt"))
            axes.plot(frequencies, levels, label=CONDITIONS[corner], linewidth=1.2)
        axes.axhline(rejection_limit(), color="red", linewidth=0.8, linestyle="--", label="specified limit")
        axes.axvline(100, color="black", linewidth=0.8, linestyle=":", label="100 kHz, where the row reads")
        axes.set_xscale("log")
        axes.set_xlim(10, 1000)
    plot(picture, "Supply rejection from vdd to shout, detector attached", "frequency (kHz)",
         "rejection (dB)", draw)


def rejection_table(channel_run):
    """Markdown table of the 100 kHz figure and the sweep's worst point at each corner."""
    text = ["| Corner | At 100 kHz (dB) | Worst (dB) | At (kHz) |", "|---|---|---|---|"]
    for corner in CORNERS:
        sweep, log = corner_log(channel_run, "psrr", corner, "psrr.txt"), corner_log(channel_run, "psrr", corner)
        level, frequency = worst_rejection(sweep)

        # A sweep file left from another run would plot the wrong curve, so it must agree with the log.
        printed = one(log, "psrr_worst_db"), one(log, "psrr_worst_khz")
        if not all(math.isclose(found, logged, rel_tol=1e-6) for found, logged in zip((level, frequency), printed)):
            raise SystemExit(f"datasheet: {sweep} and {log} disagree on the worst rejection")
        text.append(f"| {CONDITIONS[corner]} | {one(log, 'psrr_db'):.1f} | {level:.1f} | {frequency:.0f} |")
    return "\n".join(text)


def scurve_points(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet: no s-curve counts {path}")
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"datasheet: {path} holds no s-curve")
    return [(float(row["charge_fc"]), int(row["hits"]) / int(row["events"])) for row in rows]


def plot_scurve(scurve, picture):
    points = scurve_points(corner_log(scurve, "scurve", "tt", "scurve_model.csv"))
    threshold = one(corner_log(scurve, "scurve", "tt", "command.log"), "threshold_fc")

    def draw(axes):
        axes.plot(*zip(*points), marker=".", label="model, hits counted over detector charges")
        axes.axvline(threshold, color="black", linewidth=0.8, linestyle="--",
                     label="transistors, 50% point by bisection of the injection step")
    plot(picture, "S-curve at vth = vref_sh + 50 mV, tt", "charge (fC)", "hit fraction", draw)


# text
def readme_table(readme, heading):
    """The first table under a heading of the README, so that the pins are written once."""
    text = Path(readme).read_text()
    at = text.find(f"\n## {heading}\n")
    if at < 0:
        raise SystemExit(f"datasheet: {readme} has no section {heading}")
    lines = text[at:].splitlines()[2:]
    start = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if start is None or any(line.startswith("## ") for line in lines[:start]):
        raise SystemExit(f"datasheet: the section {heading} of {readme} has no table")
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(line)
    return "\n".join(table)


CONDITIONS_TABLE = """| Condition | Range |
|---|---|
| Supply (vdd) | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Detector | 20 pF silicon PIN diode, leakage up to 50 nA |
| Peaking time | 1 us |
| Charge | 1 to 20 fC for the specified gain |
| Bias currents and references | from the MCU side, as in the pin table, with references and vth referred to vss and decoupled at the pin (2 kOhm and 10 nF to vss) |"""


def source_of(netlist_text):
    """The datasheet's words for where a row's figures come from."""
    return {"extracted core": "extracted layout", "schematic": "schematic",
            "model beside the extracted core": "model beside the extracted layout"}.get(netlist_text, netlist_text)


def results(runs, run_name):
    lines = results_table.table(runs, run_name).splitlines()
    body = [line for line in lines if line.startswith("|")]
    header, rule, rows = body[0], body[1], body[2:]
    text = ["| Row | Limit | At tt | Worst | Where | Status | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = row.strip().strip("|").split("|")
        cells[-1] = " " + source_of(cells[-1].strip()) + " "
        text.append("|" + "|".join(cells) + "|")
    return "\n".join(text)


def write(channel_run, core_run, curves, scurve_run, output, pictures):
    if commit(core_run) != commit(channel_run):
        raise SystemExit("datasheet: the two sign-off runs were made of different commits")
    signoff_run = f"signoff run of commit {commit(channel_run)}"
    curves_run, scurve_name = f"signoff sim of commit {commit(curves)}", f"signoff sim of commit {commit(scurve_run)}"
    pictures = Path(pictures)
    pictures.mkdir(parents=True, exist_ok=True)
    plot_pulses(curves, pictures / "pulse.png")
    plot_gain(channel_run, pictures / "gain.png")
    plot_enc(curves, pictures / "enc.png")
    plot_scurve(scurve_run, pictures / "scurve.png")
    plot_rejection(channel_run, pictures / "psrr.png")

    tt_pulse = corner_log(curves, "pulse", "tt")
    tt_scurve = corner_log(scurve_run, "scurve", "tt", "command.log")
    peak, peaking, undershoot = (one(tt_pulse, name) for name in ("peak_mv", "peaking_time_us", "undershoot_mv"))
    threshold, tester_gain = one(tt_scurve, "threshold_fc"), one(tt_scurve, "tester_gain_mv_fc")
    width_e, width_fc = one(tt_scurve, "model_width_e"), one(tt_scurve, "model_width_fc")
    model_threshold = one(tt_scurve, "model_threshold_fc")
    relative = lambda path: Path(path).relative_to(Path(output).parent).as_posix()  # noqa: E731

    text = f"""<!-- Generated by `make datasheet` (scripts/datasheet.py) from the {signoff_run}, the {curves_run} and the {scurve_name}. Do not edit by hand. -->

# OLECS charge-input channel

OLECS reads the charge of one external silicon PIN diode (20 pF) for a radiation-monitoring
microcontroller on SKY130. A charge on the input becomes a semi-Gaussian pulse at shout, about
20 mV/fC and peaking 1 us after the charge, and hit is asserted while the pulse is above the
threshold. A charge-sensitive amplifier with a Krummenacher continuous reset, which also sinks up
to 50 nA of detector leakage, is followed by a CR-RC² shaper and a comparator with hysteresis. A
production tester checks the channel through its on-chip injection capacitor, driven by the
test-mode sequencer, which fires a set number of strobes and counts the hits.

Each figure below names its run and says whether it comes from the real-number model, the
schematic or the extracted layout of the core. The shaper and the comparator are schematic in
every run.

## Pins

{readme_table(Path(__file__).resolve().parent.parent / 'README.md', 'Pins')}

## Operating conditions

{CONDITIONS_TABLE}

## Results against the specification

Figures from the {signoff_run}. Where a bench prints several figures at tt (a sweep or the
mismatch samples), the tt column gives their range.

{results([("signoff/olecs.toml", channel_run), ("signoff/olecs_core.toml", core_run)], signoff_run)}

## Shaped pulse

For 5 fC with 5 nA of leakage at tt the pulse is {peak:.1f} mV high and peaks
{peaking:.2f} us after the charge, then swings {-undershoot:.1f} mV below the baseline. The
shaper's differentiator passes no DC, so a pulse that returns to the baseline has as much area
below it as above, and the CSA's output returns within a few microseconds through the
Krummenacher reset. A negative charge, such as the falling strobe edge's, gives a positive lobe.
Source: {netlist(curves)}, pulse bench of the {curves_run} at the five corners.

![Shaped pulse at the corners]({relative(pictures / "pulse.png")})

## Gain against charge

Source: {netlist(channel_run)}, gain bench of the {signoff_run} at the five corners.

![Gain against charge]({relative(pictures / "gain.png")})

## Noise against detector capacitance

ngspice has no noise in transient, so ENC is a .noise estimate: the integrated output noise at
shout over the gain per electron from a 5 fC transient at the same capacitance. Source:
{netlist(curves)}, noise_cdet bench of the {curves_run} at the five corners.

![ENC against detector capacitance]({relative(pictures / "enc.png")})

## Supply rejection against frequency

The supply rejection row reads the ripple from vdd to shout at 100 kHz alone, with the detector
attached. The supply reaches shout through the CSA, the Krummenacher network and the shaper, and
because these paths differ in phase they can cancel near one frequency and add beside it. The psrr
bench therefore also sweeps from 10 kHz to 1 MHz at 40 points a decade, and the table gives the
100 kHz figure beside the least rejection of the sweep and its frequency. The dashed line is the
row's limit of {rejection_limit():.0f} dB. Source: {netlist(channel_run)}, psrr bench of the {signoff_run}
at the five corners.

{rejection_table(channel_run)}

![Supply rejection against frequency]({relative(pictures / "psrr.png")})

## Threshold and s-curve

The tester finds the 50% point of the hit count by bisection of the injection step at two
threshold settings (vref_sh + 50 mV and + 80 mV). The change in threshold over the change in
Cinj x step between the two points is the gain that the tester trusts, because the strobe's own
charge and the comparator's offset are the same at both points and drop out. At tt this gives
{tester_gain:.2f} mV/fC, and the threshold at vref_sh + 50 mV is {threshold:.3f} fC (transistors
with the {netlist(scurve_run)}, scurve bench of the {scurve_name}; every corner is in
doc/scurve.md). The transistor runs are noiseless, so the width of the s-curve comes from the
real-number model, fitted to the block benches at tt in the same run: {width_e:.0f} electrons
({width_fc:.3f} fC) rms. The model's counted 50% point is {model_threshold:.3f} fC, a little below
the transistors' noiseless threshold, partly from the model's own fit and partly because the
noise near the top of the pulse gives the comparator more than one chance to trip
(doc/notes/model.md).

![S-curve]({relative(pictures / "scurve.png")})

## Core layout

The core (CSA, Krummenacher network, Cf and the injection circuit) as drawn by layout/ and
extracted for every run above.

![Core layout]({relative(Path(output).parent / "olecs_core_layout.png")})
"""
    Path(output).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit(__doc__.split("\n\n")[1])
    write(*sys.argv[1:])
