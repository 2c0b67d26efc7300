"""Tests for the log and table readers of scripts/datasheet.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import datasheet  # noqa: E402

GAIN_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
base                =  5.999941e-01 from=  1.000000e-06 to=  1.905600e-06
charge_fc = 1.0000000000e+00
gain_mv_fc = 2.0050000000e+01
peaking_time_us = 9.9000000000e-01
charge_fc = 2.0000000000e+00
gain_mv_fc = 1.9900000000e+01
peaking_time_us = 9.9100000000e-01
"""


def test_pairs_in_the_order_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GAIN_LOG)
    assert datasheet.pairs(log, "charge_fc", "gain_mv_fc") == [(1.0, 20.05), (2.0, 19.9)]


def test_a_missing_or_unpaired_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(SystemExit, match="no log"):
        datasheet.figures(log)
    log.write_text(GAIN_LOG.replace("gain_mv_fc = 1.9900000000e+01\n", ""))
    with pytest.raises(SystemExit, match="in pairs"):
        datasheet.pairs(log, "charge_fc", "gain_mv_fc")
    log.write_text(GAIN_LOG)
    with pytest.raises(SystemExit, match="2 times"):
        datasheet.one(log, "charge_fc")
    log.write_text("enc_e = nan\n")
    with pytest.raises(SystemExit, match="without a number"):
        datasheet.figures(log)


def test_waveform_columns_and_a_short_file(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("".join(f" {index * 1e-8:e} {index * 0.01 - 2:e} {index * 0.5:e}\n" for index in range(20)))
    times, levels = datasheet.waveform(path)
    assert times[1] == pytest.approx(-1.99) and levels[4] == pytest.approx(2.0)
    path.write_text(" 0 1 2\n")
    with pytest.raises(SystemExit, match="no waveform"):
        datasheet.waveform(path)


def test_readme_table_is_the_first_table_of_its_section(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\n## Pins\n\nSome words.\n\n| Pin | Kind |\n|---|---|\n| in | input |\n\nMore.\n\n## Next\n")
    assert datasheet.readme_table(readme, "Pins") == "| Pin | Kind |\n|---|---|\n| in | input |"
    with pytest.raises(SystemExit, match="no section"):
        datasheet.readme_table(readme, "Registers")
    with pytest.raises(SystemExit, match="no table"):
        datasheet.readme_table(readme, "Next")


def test_a_run_names_its_commit_or_fails(tmp_path):
    with pytest.raises(SystemExit, match="which commit"):
        datasheet.commit(tmp_path)
    (tmp_path / "commit.txt").write_text("abc1234\n")
    assert datasheet.commit(tmp_path) == "abc1234"
    (tmp_path / "commit.txt").write_text("\n")
    with pytest.raises(SystemExit, match="one commit"):
        datasheet.commit(tmp_path)
