"""The ngspice runner's reading of a log: what stops a run and what does not."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

RECOVERED = ("Note: Starting dynamic gmin stepping\n"
             "Warning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\n"
             "Note: True gmin stepping completed\n")


def test_a_clean_log_passes():
    assert model.failure("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


def test_true_gmin_stepping_that_completes_is_a_converged_operating_point():
    assert model.failure("Doing analysis at TEMP = -40\n" + RECOVERED * 3 + "No. of Data Rows : 2\n") is None


@pytest.mark.parametrize("log, found", [
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n",
     "failed"),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
     "failed"),
    (RECOVERED + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    (RECOVERED + "Error: no such vector v(out)\n", "Error"),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n", "failed"),
])
def test_every_other_failure_still_stops_the_run(log, found):
    assert found in (model.failure(log) or "")
