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


def sweep_file(path, points):
    """A sweep in the bench's layout: the frequency in Hz, then kHz and dB."""
    path.write_text("".join(f" {khz * 1e3:e} {khz:e} {level:e} \n" for khz, level in points))
    return path


def test_rejection_sweep_and_its_worst_point(tmp_path):
    path = sweep_file(tmp_path / "psrr.txt", [(10, 43.1), (31.6, 32.9), (100, 29.8), (316, 23.6), (1000, 17.6)])
    frequencies, levels = datasheet.rejection(path)
    assert frequencies == pytest.approx([10, 31.6, 100, 316, 1000]) and levels[2] == pytest.approx(29.8)
    assert datasheet.worst_rejection(path) == pytest.approx((17.6, 1000))


def test_worst_rejection_in_either_order(tmp_path):
    # a null at 100 kHz, with the least rejection below it in one file and above it in the other
    falling = sweep_file(tmp_path / "falling.txt", [(10, 30.5), (50, 22.0), (100, 50.8), (500, 25.0), (1000, 26.0)])
    rising = sweep_file(tmp_path / "rising.txt", [(10, 26.0), (50, 25.0), (100, 50.8), (500, 22.0), (1000, 30.5)])
    assert datasheet.worst_rejection(falling) == pytest.approx((22.0, 50))
    assert datasheet.worst_rejection(rising) == pytest.approx((22.0, 500))
    tie = sweep_file(tmp_path / "tie.txt", [(10, 30.0), (50, 22.0), (500, 22.0), (1000, 30.0)])
    assert datasheet.worst_rejection(tie) == pytest.approx((22.0, 500))


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    path = tmp_path / "psrr.txt"
    with pytest.raises(SystemExit, match="no rejection sweep"):
        datasheet.worst_rejection(path)
    path.write_text("")
    with pytest.raises(SystemExit, match="holds no sweep"):
        datasheet.worst_rejection(path)
    sweep_file(path, [(10, 40.0)])
    with pytest.raises(SystemExit, match="holds no sweep"):
        datasheet.worst_rejection(path)
    path.write_text(" 1.0e+04 1.0e+01 4.3e+01\n 1.1e+04 1.1e+01 Error:\n")
    with pytest.raises(SystemExit, match="unreadable line"):
        datasheet.worst_rejection(path)
    path.write_text(" 1.0e+04 1.0e+01 4.3e+01\n 4.2e+01\n")
    with pytest.raises(SystemExit, match="unreadable line"):
        datasheet.worst_rejection(path)
    sweep_file(path, [(10, 40.0), (20, float("nan"))])
    with pytest.raises(SystemExit, match="not a number"):
        datasheet.worst_rejection(path)
    sweep_file(path, [(20, 40.0), (10, 30.0)])
    with pytest.raises(SystemExit, match="do not rise"):
        datasheet.worst_rejection(path)
