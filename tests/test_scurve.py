"""Known-answer tests for the s-curve figures in scripts/scurve.py."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import scurve  # noqa: E402

CASES = Path(__file__).parent / "cases"


def known_trials():
    return scurve.trials((CASES / "scurve_trials.log").read_text())


def test_fifty_percent_points_of_a_known_bisection():
    found = known_trials()
    assert len(found) == 22
    assert scurve.fifty_percent(found, 50, 0.5) == pytest.approx((39.8438 + 40.2344) / 2)
    assert scurve.fifty_percent(found, 80, 0.5) == pytest.approx((69.9219 + 70.3125) / 2)


def test_tester_gain_is_threshold_over_injected_charge():
    # 30 mV over 50 fF x 30 mV = 1.5 fC
    assert scurve.tester_gain(50, 40, 80, 70, 50) == pytest.approx(20.0)
    # a charge offset common to both points drops out
    assert scurve.tester_gain(50, 45, 80, 75, 50) == pytest.approx(20.0)


def test_swapped_thresholds_or_steps_fail():
    with pytest.raises(ValueError, match="rising order"):
        scurve.tester_gain(80, 40, 50, 70, 50)
    with pytest.raises(ValueError, match="no more charge"):
        scurve.tester_gain(50, 70, 80, 40, 50)


def test_unbracketed_or_inconsistent_trials_fail():
    found = known_trials()
    with pytest.raises(ValueError, match="bracket"):
        scurve.fifty_percent([trial for trial in found if trial[2] == 0], 50, 0.5)
    with pytest.raises(ValueError, match="bracket"):
        scurve.fifty_percent(found, 65, 0.5)
    with pytest.raises(ValueError, match="below a miss"):
        scurve.fifty_percent(found + [(50, 45.0, 0)], 50, 0.5)
    with pytest.raises(ValueError, match="closed only"):
        scurve.fifty_percent(found, 50, 0.1)


def test_garbled_trial_lines_fail():
    with pytest.raises(ValueError, match="unreadable"):
        scurve.trials("trial vth_mv = 50 step_mv = 40 hits =\n")
    with pytest.raises(ValueError):
        scurve.trials("trial vth_mv = 50 step_mv = forty hits = 1\n")
    with pytest.raises(ValueError, match="without a number"):
        scurve.trials("trial vth_mv = 50 step_mv = nan hits = 1\n")
    assert scurve.trials("no trials here\n") == []


def gaussian_curve(centre, sigma, charges):
    return [0.5 * (1 + math.erf((charge - centre) / (sigma * math.sqrt(2)))) for charge in charges]


def test_width_of_a_known_gaussian_s_curve():
    charges = [2.0 + 0.01 * index for index in range(201)]
    assert scurve.width(charges, gaussian_curve(3.0, 0.13, charges)) == pytest.approx(0.13, rel=0.01)
    assert scurve.width(charges, gaussian_curve(3.0, 0.26, charges)) == pytest.approx(0.26, rel=0.01)


def test_width_needs_a_rising_curve_that_spans_the_points():
    charges = [2.0 + 0.01 * index for index in range(201)]
    falling = list(reversed(gaussian_curve(3.0, 0.13, charges)))
    with pytest.raises(ValueError, match="never crosses"):
        scurve.width(charges, falling)
    with pytest.raises(ValueError, match="never crosses"):
        scurve.width(charges[:90], gaussian_curve(3.0, 0.13, charges[:90]))
    with pytest.raises(ValueError, match="must rise"):
        scurve.width(list(reversed(charges)), gaussian_curve(3.0, 0.13, charges))
    with pytest.raises(ValueError, match="at least two"):
        scurve.width([3.0], [0.5])


def test_fifty_percent_crossing_of_a_known_curve():
    charges = [2.0 + 0.01 * index for index in range(201)]
    assert scurve.crossing(charges, gaussian_curve(3.0, 0.13, charges), 0.5) == pytest.approx(3.0, abs=0.002)
    assert scurve.crossing(charges, gaussian_curve(3.4, 0.13, charges), 0.5) == pytest.approx(3.4, abs=0.002)


def test_counted_points_of_the_model_bench():
    text = "noise\npoint charge_fc = 2.9000 events = 200 hits = 54\npoint charge_fc = 3.0000 events = 200 hits = 108\n"
    assert scurve.counts(text) == [(2.9, 200, 54), (3.0, 200, 108)]
    with pytest.raises(ValueError, match="unreadable"):
        scurve.counts("point charge_fc = 2.9 events = 200\n")
    with pytest.raises(ValueError, match="impossible"):
        scurve.counts("point charge_fc = 2.9 events = 200 hits = 201\n")
    with pytest.raises(ValueError, match="impossible"):
        scurve.counts("point charge_fc = 2.9 events = 0 hits = 0\n")
