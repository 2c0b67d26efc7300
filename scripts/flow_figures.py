#!/usr/bin/env python3
"""Route violations and worst slacks of the sequencer's flow run."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_KEY = "detailedroute__route__drc_errors"
SECTION = re.compile(r"^== (\w+)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST = re.compile(r"^worst slack (max|min) " + NUMBER + r"$")
UNANNOTATED = re.compile(r"^unannotated loaded drivers (\d+)$")

# A slack this large means no path was timed.
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"{path}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} is {count!r}")
    return count


def sections(path):
    found = {}
    name = None
    for line in Path(path).read_text().splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name in found:
                raise ReportError(f"{path}: section {name} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line.strip())
    for name in ("units", "checks", "annotation", "worst"):
        if name not in found:
            raise ReportError(f"{path}: no section {name}")
    return found


def corner_slacks(path):
    found = sections(path)

    if "time 1ns" not in found["units"]:
        raise ReportError(f"{path}: times are not in ns")

    # check_setup prints nothing when every endpoint is constrained
    problems = [line for line in found["checks"] if line]
    if problems:
        raise ReportError(f"{path}: check_setup reports {problems[0]!r}")

    counts = [UNANNOTATED.match(line) for line in found["annotation"]]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise ReportError(f"{path}: no single count of unannotated drivers")
    if int(counts[0].group(1)) != 0:
        raise ReportError(f"{path}: {counts[0].group(0)}")

    worst = {}
    for line in found["worst"]:
        if not line:
            continue
        match = WORST.match(line)
        if not match:
            raise ReportError(f"{path}: unreadable line {line!r}")
        side, value = match.group(1), float(match.group(2))
        if side in worst:
            raise ReportError(f"{path}: worst {side} slack twice")
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{path}: worst {side} slack {value} times no path")
        worst[side] = value
    for side in ("max", "min"):
        if side not in worst:
            raise ReportError(f"{path}: no worst {side} slack")
    return {"setup": worst["max"], "hold": worst["min"]}


def figures(route, slow, fast):
    corners = {"slow": corner_slacks(slow), "fast": corner_slacks(fast)}
    result = {"route_violations": route_violations(route)}
    for check in ("setup", "hold"):
        result[f"{check}_slack_ns"] = min(slacks[check] for slacks in corners.values())
    for check in ("setup", "hold"):
        for corner, slacks in corners.items():
            result[f"{check}_slack_{corner}_ns"] = slacks[check]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed-route stage (JSON)")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    args = parser.parse_args(argv)
    try:
        result = figures(args.route, args.slow, args.fast)
    except (ReportError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
