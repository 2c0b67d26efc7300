"""S-curve figures: 50% points from bisection trials, the tester's gain and the width of a counted s-curve."""

import math
import re

TRIAL = re.compile(r"^trial vth_mv = (\S+) step_mv = (\S+) hits = (\S+)\s*$")


def trials(text):
    """[(vth_mv, step_mv, hits)] from the trial lines of a bisection log; a garbled trial line fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL.match(line)
        if not match:
            raise ValueError(f"scurve: unreadable trial line {line!r}")
        vth, step, hits = (float(value) for value in match.groups())
        if not all(math.isfinite(value) for value in (vth, step, hits)):
            raise ValueError(f"scurve: trial line without a number {line!r}")
        found.append((vth, step, hits))
    return found


def fifty_percent(found, vth_mv, resolution_mv):
    """Step at the 50% point for one threshold, from noiseless trials, in mV.

    The trials must bracket the point (a miss below, a hit above), agree with one
    another (no hit below a miss), and close to within resolution_mv.
    """
    points = [(step, hits) for vth, step, hits in found if abs(vth - vth_mv) < 1e-6]
    misses = [step for step, hits in points if hits == 0]
    hits = [step for step, count in points if count >= 1]
    if not misses or not hits:
        raise ValueError(f"scurve: the trials at {vth_mv} mV do not bracket the 50% point")
    below, above = max(misses), min(hits)
    if below >= above:
        raise ValueError(f"scurve: a hit at {above} mV lies below a miss at {below} mV, at {vth_mv} mV")
    if above - below > resolution_mv:
        raise ValueError(f"scurve: the bisection at {vth_mv} mV closed only to {above - below} mV")
    return (below + above) / 2


def tester_gain(vth_low_mv, step_low_mv, vth_high_mv, step_high_mv, cinj_ff):
    """Change in threshold over change in injected charge between two 50% points, in mV/fC.

    The strobe's own charge and the comparator's offset are the same at both
    points, so they drop out of the difference.
    """
    charge_fc = cinj_ff * (step_high_mv - step_low_mv) / 1000
    if vth_high_mv <= vth_low_mv:
        raise ValueError("scurve: the thresholds are not in rising order")
    if charge_fc <= 0:
        raise ValueError("scurve: the higher threshold needs no more charge than the lower one")
    return (vth_high_mv - vth_low_mv) / charge_fc


def check_curve(charges, fractions):
    if len(charges) != len(fractions) or len(charges) < 2:
        raise ValueError("scurve: an s-curve needs at least two points, each with a fraction")
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise ValueError("scurve: the charges of an s-curve must rise")


def width(charges, fractions):
    """Sigma of a counted s-curve, half the charge from its 16% to its 84% point.

    charges must rise, and fractions (hits over events) must run from below 16%
    to above 84%; each point is found by linear interpolation where the curve
    first crosses it.
    """
    check_curve(charges, fractions)
    return (crossing(charges, fractions, 0.8413) - crossing(charges, fractions, 0.1587)) / 2


def crossing(charges, fractions, level):
    """Charge where a counted s-curve first rises through level, by linear interpolation."""
    check_curve(charges, fractions)
    for (q0, f0), (q1, f1) in zip(zip(charges, fractions), zip(charges[1:], fractions[1:])):
        if f0 < level <= f1:
            return q0 + (level - f0) * (q1 - q0) / (f1 - f0)
    raise ValueError(f"scurve: the counted s-curve never crosses {level:.0%}")


POINT = re.compile(r"^point charge_fc = (\S+) events = (\d+) hits = (\d+)\s*$")


def counts(text):
    """[(charge in fC, events, hits)] from the model bench's point lines; a garbled one fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise ValueError(f"scurve: unreadable point line {line!r}")
        charge, events, hits = float(match[1]), int(match[2]), int(match[3])
        if not math.isfinite(charge) or events <= 0 or hits > events:
            raise ValueError(f"scurve: impossible point line {line!r}")
        found.append((charge, events, hits))
    return found
