"""Known-answer tests for the control-language measures in benches/lib."""

import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck):
    done = subprocess.run(["ngspice", "-b", deck], cwd=CASES, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        if match := VALUE.match(line):
            values[match[1]] = float(match[2])
    return done, values


def errors(done):
    return [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*Error", line)]


def test_rising_edges_count_a_known_train():
    done, values = run("rising_edges.sp")
    assert not errors(done)
    assert values["train_edges"] == 3
    assert values["late_edges"] == 2
    assert values["high_edges"] == 0
    assert values["unreached_edges"] == 0


def test_last_rise_gives_the_time_of_the_last_edge():
    done, values = run("rising_edges.sp")
    assert not errors(done)
    assert values["train_last"] == pytest.approx(7.005e-6, abs=20e-9)
    assert values["early_last"] == pytest.approx(4.005e-6, abs=20e-9)
    assert values["high_last"] == 0


def test_rising_edges_fail_on_a_missing_vector():
    done, values = run("rising_edges_missing.sp")
    assert errors(done)
    assert "edges" not in values


def test_loop_gain_gives_known_margins():
    done, values = run("loopgain_two_pole.sp")
    assert not errors(done)
    assert values["fast_pm_deg"] == pytest.approx(5.44, abs=0.2)
    assert values["slow_pm_deg"] == pytest.approx(35.1, abs=0.3)
    assert values["crossover_fast"] == pytest.approx(50.3e6, rel=0.01)
    assert values["crossover_slow"] == pytest.approx(4.56e6, rel=0.01)


def test_loop_gain_fails_without_its_break():
    done, values = run("loopgain_missing_break.sp")
    assert errors(done)
    assert values["only_pm_deg"] == pytest.approx(5.44, abs=0.2)
    assert "absent_pm_deg" not in values


def test_transimpedance_gives_known_margins():
    done, values = run("transimpedance_two_pole.sp")
    assert not errors(done)
    assert values["slow_pm_deg"] == pytest.approx(52.10, abs=0.2)
    assert values["fast_pm_deg"] == pytest.approx(26.37, abs=0.2)
    assert values["crossover_slow"] == pytest.approx(780.5e3, rel=0.01)
    assert values["crossover_fast"] == pytest.approx(4.036e6, rel=0.01)


def test_transimpedance_fails_without_its_output():
    done, values = run("transimpedance_missing_output.sp")
    assert errors(done)
    assert values["only_pm_deg"] == pytest.approx(90.06, abs=0.2)
    assert "absent_pm_deg" not in values
