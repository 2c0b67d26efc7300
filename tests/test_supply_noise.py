"""Known-answer tests for the supply steps, hit counting and excursion of benches/supply_noise.py."""

import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import supply_noise as bench  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return bench.read_waveform((CASES / name).read_text())


def inverted(values):
    return [1.8 - value for value in values]


# hit counting

def test_a_false_hit_and_a_missed_pulse():
    times, (supply, _, hit, charge) = case("supply_noise_hits.txt")
    arrivals, edges, false_hits, counted = bench.hits(times, supply, hit, charge)
    assert arrivals == pytest.approx([10.001e-6, 35.001e-6, 60.001e-6], abs=1e-12)
    assert edges == pytest.approx([5.005e-6, 10.605e-6, 60.605e-6], abs=1e-12)
    assert (false_hits, counted) == (1, 2)


def test_falling_edges_are_not_hits():
    times, (supply, _, hit, charge) = case("supply_noise_hits.txt")
    _, edges, false_hits, counted = bench.hits(times, supply, inverted(hit), charge)
    assert edges == pytest.approx([6.005e-6, 13.005e-6, 63.005e-6], abs=1e-12)
    assert (false_hits, counted) == (3, 0)


def test_a_charge_of_the_wrong_sign_arrives_nowhere():
    times, (supply, _, hit, charge) = case("supply_noise_hits.txt")
    arrivals, _, false_hits, counted = bench.hits(times, supply, hit, [-value for value in charge])
    assert (arrivals, false_hits, counted) == ([], 3, 0)


def test_a_pulse_counts_only_with_exactly_one_hit():
    assert bench.count_hits([1.5e-6, 1.7e-6], [1e-6]) == (0, 0)
    assert bench.count_hits([1.5e-6], [1e-6]) == (0, 1)
    assert bench.count_hits([0.9e-6, 3.1e-6], [1e-6]) == (2, 0)
    assert bench.count_hits([1.5e-6, 26.5e-6], [1e-6, 26e-6]) == (0, 2)


# excursion of shout

def test_largest_excursion_before_the_first_pulse():
    times, (_, shout, _, _) = case("supply_noise_shout.txt")
    excursion = bench.largest_excursion(times, shout, bench.BASELINE, bench.BASELINE[0], bench.FIRST_PULSE)
    assert excursion == pytest.approx(0.045, abs=1e-9)


def test_largest_excursion_in_either_order():
    text = (CASES / "supply_noise_shout.txt").read_text()
    swapped = text.replace("6.30000000e-01", "6.45000000e-01").replace("5.55000000e-01", "5.70000000e-01")
    times, (_, shout, _, _) = bench.read_waveform(swapped)
    excursion = bench.largest_excursion(times, shout, bench.BASELINE, bench.BASELINE[0], bench.FIRST_PULSE)
    assert excursion == pytest.approx(0.045, abs=1e-9)


def test_a_baseline_window_without_samples_fails():
    times, (_, shout, _, _) = case("supply_noise_shout.txt")
    with pytest.raises(bench.NoiseError, match="baseline"):
        bench.largest_excursion(times, shout, (1.2e-6, 1.8e-6), 1e-6, 1e-4)


# supply steps

def test_the_steps_repeat_for_a_seed():
    assert bench.supply_steps() == bench.supply_steps()
    assert bench.supply_steps(seed=bench.SEED + 1) != bench.supply_steps()


def test_the_steps_statistics():
    points = bench.supply_steps()
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    starts, ends = points[1:-1:2], points[2:-1:2]
    assert points[:2] == [(0.0, 0.0), (bench.QUIET, 0.0)]
    assert times == sorted(times) and times[-1] == bench.STOP
    assert max(levels) == pytest.approx(0.05) and min(levels) == pytest.approx(-0.05)
    assert all(-0.05 - 1e-15 <= level <= 0.05 + 1e-15 for level in levels)
    assert all(end[0] - start[0] == pytest.approx(2e-9, abs=1e-15) for start, end in zip(starts, ends))
    assert all(start[1] == end[1] for start, end in zip(ends, starts[1:]))
    intervals = [second[0] - first[0] for first, second in zip(starts, starts[1:])]
    assert all(0.2e-6 - 1e-12 <= interval <= 2e-6 + 1e-12 for interval in intervals)
    assert statistics.mean(intervals) == pytest.approx(1.1e-6, rel=0.1)
    assert statistics.pstdev([level for _, level in ends]) == pytest.approx(0.1 / 12 ** 0.5, rel=0.2)


def test_the_deck_carries_every_corner_through_the_supply_resistance():
    points = bench.supply_steps()
    text = bench.deck("header.spice", "cells.spice", points)
    assert "Vsupply supply ripple {vdd}" in text and "Rsupply supply vdd 1" in text
    assert "Vsupply supply 0" not in text
    source = text[text.index("Vripple ripple 0 pwl("):]
    source = source[:source.index(")")].replace("Vripple ripple 0 pwl(", "").replace("+", " ").split()
    numbers = [float(word) for word in source]
    assert numbers[0::2] == pytest.approx([time for time, _ in points], abs=1e-15)
    assert numbers[1::2] == pytest.approx([level for _, level in points], abs=1e-10)


# a whole run

def synthetic_run(points, stop=bench.STOP, drop=None):
    """wrdata text of a run: shout follows a fifth of the ripple, and hit rises 0.604 us after each charge."""
    arrivals = [bench.FIRST_PULSE + index * bench.PULSE_SPACING for index in range(bench.PULSES)]
    times = {time for time, _ in points}
    times |= {(start[0] + end[0]) / 2 for start, end in zip(points[1:-1:2], points[2:-1:2])}
    times |= {index * 50e-9 for index in range(int(stop / 50e-9) + 1)}
    times |= {arrival + offset for arrival in arrivals for offset in (0, 2e-9, 10e-9, 12e-9, 600e-9, 610e-9)}
    times = sorted({round(time, 12) for time in times if time <= stop and time != drop})

    def ripple(time):
        for (first, low), (second, high) in zip(points, points[1:]):
            if first <= time <= second:
                return low if second == first else low + (high - low) * (time - first) / (second - first)
        return points[-1][1]

    def charge(time):
        return bench.CHARGE_AMPLITUDE if any(arrival + 2e-9 <= time <= arrival + 10e-9 for arrival in arrivals) else 0

    def hit(time):
        return 1.8 if any(arrival + 605e-9 <= time <= arrival + 1.2e-6 for arrival in arrivals) else 0

    lines = [" time " + " ".join(bench.NAMES)]
    for time in times:
        lines.append(f" {time:.9e} {1.8 + ripple(time):.8e} {0.6 + ripple(time) / 5:.8e} {hit(time):.8e} "
                     f"{charge(time):.8e}")
    return "\n".join(lines) + "\n"


def test_figures_of_a_whole_run():
    points = bench.supply_steps()
    found = bench.figures(synthetic_run(points), points)
    assert found == pytest.approx({"false_hits": 0, "pulses_sent": 4, "pulses_counted": 4,
                                   "quiet_excursion_mv": 10.0, "longest_hit_delay_us": 0.604}, abs=2e-3)


def test_an_unresolved_step_fails():
    points = bench.supply_steps()
    middle = (points[5][0] + points[6][0]) / 2
    with pytest.raises(bench.NoiseError, match="not resolved"):
        bench.figures(synthetic_run(points, drop=middle), points)


def test_a_short_run_fails():
    points = bench.supply_steps()
    with pytest.raises(bench.NoiseError, match="stops at"):
        bench.figures(synthetic_run(points, stop=150e-6), points)


# missing and garbled waveforms

def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(bench.NoiseError, match="no waveform"):
        bench.read_figures(tmp_path / "supply_noise.txt", bench.supply_steps())


@pytest.mark.parametrize("old, new, message", [
    ("time v(supply)", "time v(vdd)", "does not begin with the names"),
    (" 6.00000000e-01  0.00000000e+00  0.00000000e+00 \n", " nan  0.00000000e+00  0.00000000e+00 \n", "line 2 is not"),
    (" 0.00000000e+00  0.00000000e+00 \n", " 0.00000000e+00 \n", "line 2 is not"),
    (" 1.00000000e-06 ", " 0.00000000e+00 ", "does not increase at line 3"),
])
def test_a_garbled_waveform_fails(old, new, message):
    text = (CASES / "supply_noise_hits.txt").read_text()
    assert old in text
    with pytest.raises(bench.NoiseError, match=message):
        bench.read_waveform(text.replace(old, new, 1))


def test_an_empty_waveform_fails():
    with pytest.raises(bench.NoiseError, match="does not begin"):
        bench.read_waveform("")
    with pytest.raises(bench.NoiseError, match="empty or too short"):
        bench.read_waveform((CASES / "supply_noise_hits.txt").read_text().splitlines()[0])
