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
    for about in ("Charge gain", "ENC", "ENC stretch", "One hit"):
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


def test_stretch_rows_stay_out_of_a_crossings_misses(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = crossings_table.document("a test run", [(CASE / "crossings.toml", CASE / "run")])
    crossing_lines = {line.split()[0]: line for line in text.splitlines() if line.startswith(("cold_low ", "hot_low "))}
    assert crossing_lines["cold_low"].endswith("none")
    assert "enc_stretch" not in crossing_lines["hot_low"]
    assert "enc (1012 e-), hits (0)" in crossing_lines["hot_low"]


def test_a_row_without_figures_at_a_crossing_is_a_miss(run):
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("enc,cold_low")) + "\n")
    text = crossings_table.document("a test run", [(CASE / "crossings.toml", run)])
    assert "enc (not measured)" in text
    assert "Binding rows are missed at 2 of these 2 crossings" in " ".join(text.split())


def test_every_row_met_says_so(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("enc,hot_low,1012", "enc,hot_low,990").replace("hits,hot_low,0", "hits,hot_low,1"))
    text = crossings_table.document("a test run", [(CASE / "crossings.toml", run)])
    assert "Every binding row is met at all 2 of these crossings." in " ".join(text.split())
    assert "Binding rows are missed" not in text


def test_chosen_crossings_are_the_only_ones_shown(run):
    values = run / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "hot_low" not in line) + "\n")
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)])
    text = crossings_table.document("a test run", [(CASE / "crossings.toml", run)], ["cold_low"])
    assert "The run took 1 of the 2 crossings." in " ".join(text.split())
    assert "hot_low" not in text
    assert "Every binding row is met at all 1 of these crossings." in " ".join(text.split())


def test_an_unknown_chosen_crossing_fails(run):
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)], ["cold_low", "warm_low"])
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run)], [])


def test_configurations_whose_crossings_differ_fail(run, tmp_path):
    other = tmp_path / "other.toml"
    other.write_text((CASE / "crossings.toml").read_text().replace("temp = 85", "temp = 125"))
    with pytest.raises(SystemExit):
        crossings_table.document("a test run", [(CASE / "crossings.toml", run), (other, run)])


def test_names_lists_the_crossings_in_order(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings_table.py"), "--names",
                             str(CASE / "crossings.toml")], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == "cold_low,hot_low\n"
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "signoff/olecs.toml"\n')
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "crossings_table.py"), "--names", str(empty)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_the_project_crossings_cover_the_whole_range():
    grid = crossings_table.corners(ROOT / "crossings" / "olecs.toml")
    assert crossings_table.corners(ROOT / "crossings" / "olecs_core.toml") == grid
    ends = {(corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"]) for corner in grid}
    assert ends == {(process, vdd, temp, passives, passives) for process in ("ss", "ff", "sf", "fs")
                    for vdd in (1.62, 1.98) for temp in (-40, 85) for passives in ("low", "high")}
    assert len(grid) == len(ends)


def test_every_crossing_chosen_is_the_whole_run(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = crossings_table.document("a test run", [(CASE / "crossings.toml", CASE / "run")], ["hot_low", "cold_low"])
    assert text == (CASE / "expected.rst").read_text()


def test_the_worst_crossing_is_the_same_in_either_order(run, tmp_path):
    text = (CASE / "crossings.toml").read_text()
    first, second = text.index("[[corner]]"), text.index("[[corner]]", text.index("[[corner]]") + 1)
    end = text.index("[[spec]]")
    swapped = tmp_path / "swapped.toml"
    swapped.write_text(text[:first] + text[second:end] + "\n" + text[first:second] + text[end:])
    assert [corner["name"] for corner in crossings_table.corners(swapped)] == ["hot_low", "cold_low"]
    for config in (CASE / "crossings.toml", swapped):
        lines = crossings_table.document("a test run", [(config, run)]).splitlines()
        gain = next(line for line in lines if line.startswith("Charge gain (charge_gain)"))
        enc = next(line for line in lines if line.startswith("ENC (enc)"))
        assert gain.split()[-7:-4] == ["15.8", "cold_low", "0"]
        assert enc.split()[-8:-4] == ["1012", "(outside)", "hot_low", "1"]
