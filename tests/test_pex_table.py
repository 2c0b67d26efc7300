"""Known-answer tests for the table of extracted against schematic figures."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pex_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pex"


def test_figures_are_paired_in_order():
    lines = pex_table.table(CASES / "schematic", CASES / "layout").splitlines()
    assert lines[2] == "| gain | tt | base | 0.59999 | 0.6 | +0.0% |"
    assert lines[3] == "| gain | tt | gain_mv_fc | 20 | 19 | -5.0% |"
    assert lines[4] == "| gain | tt | gain_mv_fc | 19 | 19.38 | +2.0% |"
    assert lines[5] == "| gain | tt | q_parasitic_fc | -0.5 | -0.25 | -50.0% |"
    assert lines[6] == "| gain | tt | hits | 0 | 1 |  |"
    assert lines[-1] == "Printed on one netlist only: gain tt wiring_ff (extracted only)."
    assert not any("onoise" in line for line in lines)


def test_swapped_folders_swap_the_columns():
    lines = pex_table.table(CASES / "layout", CASES / "schematic").splitlines()
    assert lines[3] == "| gain | tt | gain_mv_fc | 19 | 20 | +5.3% |"
    assert lines[-1] == "Printed on one netlist only: gain tt wiring_ff (schematic only)."


def test_a_figure_printed_fewer_times_fails():
    with pytest.raises(SystemExit, match="printed gain_mv_fc 2 times"):
        pex_table.table(CASES / "schematic", CASES / "layout_short")


def test_a_log_without_figures_fails():
    with pytest.raises(SystemExit, match="has no figures"):
        pex_table.table(CASES / "empty", CASES / "empty")


def test_a_missing_folder_fails():
    done = subprocess.run([sys.executable, ROOT / "scripts" / "pex_table.py", CASES / "schematic", CASES / "absent"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no runs under" in done.stderr
    assert done.stdout == ""
