#!/usr/bin/env python3
"""Hits and shout's excursion for 5 fC pulses while the supply steps as a shared digital core rail would."""

import os
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

# supply steps, the same at every corner
# trrandom would hold each level for a fixed time and draw from the run's seed,
# so the steps are drawn here and written as a PWL source.
SEED = 1729
SPAN_V = 0.1
EDGE = 2e-9
INTERVALS = (0.2e-6, 2e-6)
QUIET = 2e-6

# charge sequence
CHARGE_FC = 5.0
FIRST_PULSE = 100e-6
PULSE_SPACING = 25e-6
PULSES = 4
# A pulse's hit rises before shout peaks, 1 us after the charge, plus at most
# 200 ns of comparator delay. We allow 2 us for the slow corners. A hit that
# rises later is not the pulse's own, and the next pulse is 25 us away.
WINDOW = 2e-6

BASELINE = (1e-6, 1.9e-6)
STOP = FIRST_PULSE + PULSES * PULSE_SPACING
# Every corner of the steps is a breakpoint, so the 100 ns limit only sets the
# step between edges. Halving it moved the excursion by less than 0.2 mV at any
# corner and changed no count.
STEP, MAX_STEP = 5e-9, 100e-9
CHARGE_AMPLITUDE = CHARGE_FC * 1e-15 / 10e-9
NAMES = ("v(supply)", "v(shout)", "v(hit)", "@i.xdetector.icharge[current]")


class NoiseError(Exception):
    pass


def supply_steps(seed=SEED, stop=STOP, span=SPAN_V, quiet=QUIET, intervals=INTERVALS, edge=EDGE):
    """PWL corners (time, volts) of the ripple: level steps with edge-long ramps at random intervals.

    The levels are drawn uniformly and then stretched so that the lowest and highest
    are exactly -span/2 and +span/2, which makes the peak to peak exactly span.
    """
    generator = random.Random(seed)
    starts, draws = [], []
    moment = quiet
    while moment + edge < stop:
        starts.append(moment)
        draws.append(generator.random())
        moment = round(moment + generator.uniform(*intervals), 12)
    if len(draws) < 2 or max(draws) == min(draws):
        raise NoiseError("the ripple is too short for two levels")
    low, high = min(draws), max(draws)
    levels = [span * ((draw - low) / (high - low) - 0.5) for draw in draws]
    points, level = [(0.0, 0.0)], 0.0
    for start, new in zip(starts, levels):
        points += [(start, level), (round(start + edge, 12), new)]
        level = new
    return points + [(stop, level)]


def pwl_lines(name, plus, minus, points):
    """A PWL voltage source over continuation lines, four corners a line."""
    pairs = [f"{time:.12g} {volts:.9g}" for time, volts in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[index:index + 4]))
    lines[-1] += ")"
    return lines


def deck(header, netlist, points):
    lines = model_bench.channel_lines(
        f"* 5 fC pulses while the supply steps, at {os.environ.get('SIGNOFF_CORNER', 'one corner')}",
        header, netlist)
    if "Vsupply supply 0 {vdd}" not in lines:
        raise NoiseError("the channel's supply line has changed")
    lines[lines.index("Vsupply supply 0 {vdd}")] = "Vsupply supply ripple {vdd}"
    return "\n".join([
        *lines, *pwl_lines("Vripple", "ripple", "0", points),
        f".param leak_na=5 cdet=20p charge_fc={CHARGE_FC:g} tcharge={FIRST_PULSE:g}",
        ".param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u",
        ".control", "set num_threads=1",
        "* the detector's one charge pulse repeated",
        f"alter @i.xdetector.icharge[pulse] = [ 0 {CHARGE_AMPLITUDE:g} {FIRST_PULSE:g} 2n 2n 8n {PULSE_SPACING:g} ]",
        f"save {' '.join(NAMES)}",
        f"tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata supply_noise.txt {' '.join(NAMES)}",
        ".endc", ".end", ""])


NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def read_waveform(text, names=NAMES):
    """Time and one list per vector from wrdata text with one time column and a line of vector names."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or [name.lower() for name in rows[0]] != ["time", *names]:
        raise NoiseError(f"the waveform does not begin with the names time {' '.join(names)}")
    times, values = [], [[] for _ in names]
    for number, words in enumerate(rows[1:], 2):
        if len(words) != len(names) + 1 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise NoiseError(f"waveform line {number} is not time and {len(names)} values: {' '.join(words)}")
        row = [float(word) for word in words]
        if times and row[0] <= times[-1]:
            raise NoiseError(f"waveform time does not increase at line {number}")
        times.append(row[0])
        for index in range(len(names)):
            values[index].append(row[index + 1])
    if len(times) < 10:
        raise NoiseError("the waveform is empty or too short")
    return times, values


def rising_edges(times, values, threshold):
    """Times at which values cross threshold upward, interpolated between samples."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before <= threshold < after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def hits(times, supply, hit, charge, window=WINDOW):
    """Charge arrivals, hit edges, false hits and pulses counted; the hit threshold is half the starting supply."""
    arrivals = rising_edges(times, charge, CHARGE_AMPLITUDE / 2)
    edges = rising_edges(times, hit, supply[0] / 2)
    return (arrivals, edges, *count_hits(edges, arrivals, window))


def count_hits(edges, arrivals, window=WINDOW):
    """False hits (edges in no window) and pulses counted (exactly one edge in the window after the arrival)."""
    windows = [(arrival, arrival + window) for arrival in arrivals]
    false_hits = sum(not any(start <= edge < end for start, end in windows) for edge in edges)
    counted = sum(sum(start <= edge < end for edge in edges) == 1 for start, end in windows)
    return false_hits, counted


def average(times, values, start, end):
    """Time-weighted average over samples from start to end."""
    area = span = 0.0
    for index in range(1, len(times)):
        if times[index - 1] >= start and times[index] <= end:
            step = times[index] - times[index - 1]
            area += (values[index] + values[index - 1]) / 2 * step
            span += step
    if span < 0.5 * (end - start):
        raise NoiseError(f"too few samples from {start:g} to {end:g} s for a baseline")
    return area / span


def largest_excursion(times, values, baseline, start, end):
    """Largest distance of values from their average over the baseline window, from start to end."""
    base = average(times, values, *baseline)
    inside = [abs(value - base) for time, value in zip(times, values) if start <= time <= end]
    if not inside:
        raise NoiseError(f"no samples from {start:g} to {end:g} s")
    return max(inside)


def check_edges(times, points, tolerance=10e-12):
    """Each edge of the ripple must begin and end on a time point, with at least one point inside."""
    index = 0
    for (start, _), (end, _) in zip(points[1:-1:2], points[2:-1:2]):
        while index < len(times) and times[index] < start - tolerance:
            index += 1
        if index == len(times) or abs(times[index] - start) > tolerance:
            raise NoiseError(f"no time point at the supply step at {start:g} s")
        inside = 0
        index += 1
        while index < len(times) and times[index] < end - tolerance:
            inside += 1
            index += 1
        if not inside or index == len(times) or abs(times[index] - end) > tolerance:
            raise NoiseError(f"the supply step at {start:g} s is not resolved")


def figures(text, points):
    times, (supply, shout, hit, charge) = read_waveform(text)
    if times[-1] < STOP * (1 - 1e-9):
        raise NoiseError(f"the run stops at {times[-1]:g} s, before {STOP:g} s")
    check_edges(times, points)

    # the charge as simulated, against the sequence that was asked for
    arrivals, edges, false_hits, counted = hits(times, supply, hit, charge)
    expected = [FIRST_PULSE + index * PULSE_SPACING for index in range(PULSES)]
    if len(arrivals) != PULSES or any(abs(arrival - time) > 10e-9 for arrival, time in zip(arrivals, expected)):
        raise NoiseError(f"{len(arrivals)} charge pulses where {PULSES} were sent, "
                         f"one every {PULSE_SPACING * 1e6:g} us from {FIRST_PULSE * 1e6:g} us")

    found = {"false_hits": false_hits, "pulses_sent": len(arrivals), "pulses_counted": counted,
             "quiet_excursion_mv": largest_excursion(times, shout, BASELINE, BASELINE[0], FIRST_PULSE) * 1000}
    delays = [edge - arrival for arrival in arrivals for edge in edges if arrival <= edge < arrival + WINDOW]
    if delays:
        found["longest_hit_delay_us"] = max(delays) * 1e6
    return found


def read_figures(path, points):
    if not path.exists():
        raise NoiseError(f"there is no waveform {path.name}")
    return figures(path.read_text(), points)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    points = supply_steps()
    try:
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], points)
    except NoiseError as error:
        raise SystemExit(f"supply_noise: {error}")
    (folder / "supply_noise.sp").write_text(text)
    model_bench.run_decks(folder, ["supply_noise"])
    try:
        found = read_figures(folder / "supply_noise.txt", points)
    except NoiseError as error:
        raise SystemExit(f"supply_noise: {error}, see {folder / 'supply_noise.log'}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
