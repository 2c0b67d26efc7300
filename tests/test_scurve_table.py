"""Tests for scripts/scurve_table.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import scurve_table  # noqa: E402

LOG = """cinj_ff = 53.045
step_50mv_mv = 57.227
step_80mv_mv = 86.133
threshold_fc = 3.0356
tester_gain_mv_fc = 19.565
model_width_e = 812
model_threshold_fc = 3.01
"""


def corner(folder, name, text):
    path = folder / "spec" / "scurve" / name
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_every_corner_with_its_figures(tmp_path):
    corner(tmp_path, "tt", LOG)
    corner(tmp_path, "ss_hot", LOG.replace("19.565", "17.250"))
    text, failed = scurve_table.page("signoff sim of commit abc1234", tmp_path, ["tt", "ss_hot"])
    assert failed == []
    assert "signoff sim of commit abc1234" in text
    assert "| tt | 53.05 | 57.23 | 86.13 | 3.036 | 19.57 | 812 | 3.010 |" in text
    assert "| ss_hot | 53.05 | 57.23 | 86.13 | 3.036 | 17.25 | 812 | 3.010 |" in text


def test_a_failed_or_missing_corner_is_written_down_and_fails(tmp_path):
    corner(tmp_path, "tt", LOG)
    corner(tmp_path, "ff_hot", "cinj_ff = 45.484\nscurve: the trials at 50 mV do not bracket the 50% point\n")
    text, failed = scurve_table.page("run", tmp_path, ["tt", "ff_hot", "ss_cold"])
    assert failed == ["ff_hot", "ss_cold"]
    assert "| ff_hot | failed (no step_50mv_mv: scurve: the trials at 50 mV do not bracket the 50% point) |" in text
    assert "| ss_cold | failed (no log) |" in text
    assert "The run failed at ff_hot, ss_cold" in text


def test_a_garbled_figure_counts_as_missing(tmp_path):
    corner(tmp_path, "tt", LOG.replace("threshold_fc = 3.0356", "threshold_fc = three"))
    _, failed = scurve_table.page("run", tmp_path, ["tt"])
    assert failed == ["tt"]
