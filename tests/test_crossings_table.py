"""Tests for scripts/crossings_table.py."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "crossings"
GAIN = {"min": 15, "max": 25}
NOISE = {"max": 1000}
REJECTION = {"min": 30}
HITS = {"min": 1, "max": 1}


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


def test_known_run_gives_the_expected_document(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = crossings_table.document("a test run", [(CASE / "crossings.toml", CASE / "run")])
    assert text == (CASE / "expected.rst").read_text()


def test_worst_is_the_same_in_either_order():
    assert crossings_table.worst(NOISE, [702.5, 1012]) == 1012
    assert crossings_table.worst(NOISE, [1012, 702.5]) == 1012
    assert crossings_table.worst(REJECTION, [35.1, 31.2]) == 31.2
    assert crossings_table.worst(REJECTION, [31.2, 35.1]) == 31.2
    assert crossings_table.worst(GAIN, [16.5, 24.0]) == 24.0
    assert crossings_table.worst(GAIN, [24.0, 16.5]) == 24.0
    assert crossings_table.worst(GAIN, [15.5, 24.0]) == 15.5
    assert crossings_table.worst(HITS, [1, 0]) == 0
    assert crossings_table.worst(HITS, [0, 1]) == 0


def test_a_figure_outside_its_limit_is_marked():
    assert crossings_table.figure(GAIN, [25.3]) == "25.3 (outside)"
    assert crossings_table.figure(GAIN, [14.9, 20]) == "14.9 (outside)"
    assert crossings_table.figure(GAIN, [25]) == "25"
    assert crossings_table.figure(NOISE, []) == "not measured"


def test_missing_values_fail(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])


def test_garbled_table_fails(run):
    table = run / "spec" / "table.md"
    table.write_text(table.read_text() + "| broken line |\n")
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])


def test_garbled_value_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("702.5", "seven hundred"))
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])


def test_a_run_without_a_crossing_fails(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("hot_low", "tt"))
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])


def test_a_run_without_netlists_fails(run):
    shutil.rmtree(run / "netlists")
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])


def test_a_run_that_judged_no_row_fails(run):
    table = run / "spec" / "table.md"
    text = table.read_text()
    for about in ("Charge gain", "ENC", "One hit"):
        text = text.replace(f"| {about} |", "| Another row |")
    table.write_text(text)
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])


def test_command_fails_without_writing_its_output(run, tmp_path):
    (run / "spec" / "table.md").unlink()
    output = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings_table.py"), "a test run",
                             str(CASE / "crossings.toml"), str(run), "--output", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not output.exists()
