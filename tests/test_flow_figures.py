"""Tests for scripts/flow_figures.py on reports of one flow run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import flow_figures  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROUTE = CASES / "flow_route.json"
SLOW = CASES / "flow_sta_slow.rpt"
FAST = CASES / "flow_sta_fast.rpt"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_known_run():
    assert flow_figures.figures(ROUTE, SLOW, FAST) == {
        "route_violations": 2,
        "setup_slack_ns": 1.3621,
        "hold_slack_ns": 0.1487,
        "setup_slack_slow_ns": 1.3621,
        "setup_slack_fast_ns": 1.7993,
        "hold_slack_slow_ns": 0.6071,
        "hold_slack_fast_ns": 0.1487,
    }


def test_worst_corner_in_other_order():
    # slow is worse for setup and fast for hold in the files, so swapping them
    # puts the worst of each on the other side
    result = flow_figures.figures(ROUTE, FAST, SLOW)
    assert result["setup_slack_ns"] == 1.3621
    assert result["setup_slack_fast_ns"] == 1.3621
    assert result["hold_slack_ns"] == 0.1487
    assert result["hold_slack_slow_ns"] == 0.1487


def test_negative_slack_keeps_its_sign(tmp_path):
    fast = edited(tmp_path, FAST, "worst slack min 0.1487", "worst slack min -0.2500")
    result = flow_figures.figures(ROUTE, SLOW, fast)
    assert result["hold_slack_ns"] == -0.25
    assert result["setup_slack_ns"] == 1.3621


def test_printed_figures(capsys):
    assert flow_figures.main(["--route", str(ROUTE), "--slow", str(SLOW), "--fast", str(FAST)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["route_violations = 2", "setup_slack_ns = 1.3621", "hold_slack_ns = 0.1487"]


def test_missing_report_fails(tmp_path, capsys):
    missing = tmp_path / "sta_fast.rpt"
    assert flow_figures.main(["--route", str(ROUTE), "--slow", str(SLOW), "--fast", str(missing)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("section", ["== units", "== checks", "== annotation", "== worst"])
def test_missing_section_fails(tmp_path, section):
    slow = edited(tmp_path, SLOW, section + "\n", "")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slacks(slow)


def test_missing_route_count_fails(tmp_path):
    route = edited(tmp_path, ROUTE, '"detailedroute__route__drc_errors": 2', '"other": 2')
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(route)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 1.3621", "worst slack max 1.36.21"),
    ("worst slack max 1.3621", "worst slack max INF"),
    ("worst slack min 0.6071", "worst slack min 1e+30"),
    ("worst slack min 0.6071", ""),
    ("worst slack min 0.6071", "worst slack max 0.6071"),
    (" time 1ns", " time 1ps"),
    ("unannotated loaded drivers 0", "unannotated loaded drivers 3"),
    ("unannotated loaded drivers 0", "unannotated loaded drivers"),
    ("== checks\n", "== checks\nWarning: There are 2 unconstrained endpoints.\n"),
])
def test_garbled_or_failed_report_fails(tmp_path, old, new):
    slow = edited(tmp_path, SLOW, old, new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slacks(slow)


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": -1'),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 2,,'),
])
def test_garbled_route_count_fails(tmp_path, old, new):
    route = edited(tmp_path, ROUTE, old, new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(route)
