"""Tests for scripts/results_table.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain | at least 15, at most 25 | 16.8 | mV/fC | ss_cold | 16.8 | 22.9 | met on the schematic |
| Noise | at most 1000 |  | e- |  |  |  | not measured |
"""
VALUES = """row,where,value,unit,netlist
gain,tt,20.2,mV/fC,schematic
gain,tt,19.8,mV/fC,schematic
gain,ss_cold,16.8,mV/fC,schematic
"""
CONFIG = """
[[bench]]
name = "gain"
deck = "DECKS/gain.sp"

[[bench]]
name = "noise"
deck = "DECKS/noise.sp"

[[spec]]
name = "gain"
figure = "gain.gain_mv_fc"
min = 15
max = 25
unit = "mV/fC"
about = "Gain"

[[spec]]
name = "noise"
figure = "noise.enc_e"
max = 1000
unit = "e-"
about = "Noise"
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(TABLE)
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    (tmp_path / "olecs.toml").write_text(CONFIG.replace("DECKS", str(tmp_path)))
    (tmp_path / "gain.sp").write_text("* gain\n.include ../cells/olecs.sp\n.include harness.sp\n.end\n")
    (tmp_path / "harness.sp").write_text("* harness\nXdut vdd 0 in shout\n+ strobe olecs\n")
    (tmp_path / "noise.sp").write_text("* noise\n.include ../cells/olecs.sp\nXcomparator vdd 0 in vth hit olecs_comparator\n.end\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "olecs_comparator.schematic.spice").write_text("")
    return tmp_path


def extract(run):
    (run / "netlists" / "olecs_core.spice").write_text("")


def test_typical_gives_the_range_in_either_order():
    assert results_table.typical([20.2, 19.8]) == "19.8 to 20.2"
    assert results_table.typical([19.8, 20.2]) == "19.8 to 20.2"
    assert results_table.typical([1.0]) == "1"
    assert results_table.typical([]) == "not measured"


def test_limits_read_as_words():
    assert results_table.limit({"min": 1, "max": 1}) == "exactly 1"
    assert results_table.limit({"min": 15, "max": 25, "unit": "mV/fC"}) == "15 to 25 mV/fC"
    assert results_table.limit({"max": 1000, "unit": "e-"}) == "at most 1000 e-"
    assert results_table.limit({"min": 30, "unit": "dB"}) == "at least 30 dB"


def test_table_takes_tt_from_values_and_worst_from_signoff(run):
    text = results_table.table([(run / "olecs.toml", run)], "a test run")
    assert "| Gain (gain) | 15 to 25 mV/fC | 19.8 to 20.2 | 16.8 mV/fC | ss_cold | met | schematic |" in text
    assert "| Noise (noise) | at most 1000 e- | not measured |  |  | not measured |  |" in text


def test_a_row_is_extracted_only_where_its_deck_holds_the_core(run):
    extract(run)
    assert results_table.source(run / "olecs.toml", {"name": "gain", "figure": "gain.gain_mv_fc"}, run) == "extracted core"
    assert results_table.source(run / "olecs.toml", {"name": "noise", "figure": "noise.enc_e"}, run) == "schematic"
    text = results_table.table([(run / "olecs.toml", run)], "a test run")
    assert "| Gain (gain) | 15 to 25 mV/fC | 19.8 to 20.2 | 16.8 mV/fC | ss_cold | met | extracted core |" in text


def test_a_row_whose_bench_is_unknown_fails(run):
    with pytest.raises(SystemExit, match="bench other"):
        results_table.source(run / "olecs.toml", {"name": "other", "figure": "other.x"}, run)


def test_two_configurations_give_one_table(run):
    text = results_table.table([(run / "olecs.toml", run), (run / "olecs.toml", run)], "a test run")
    assert text.count("| Gain (gain) |") == 2


def test_a_garbled_table_fails(run):
    (run / "spec" / "table.md").write_text(TABLE + "| broken line |\n")
    with pytest.raises(SystemExit):
        results_table.table([(run / "olecs.toml", run)], "a test run")


def test_a_row_missing_from_the_run_fails(run):
    (run / "spec" / "table.md").write_text(TABLE.replace("| Noise |", "| Other |"))
    with pytest.raises(SystemExit):
        results_table.table([(run / "olecs.toml", run)], "a test run")


def test_readme_block_is_replaced_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\n<!-- results -->\nold\n<!-- /results -->\n\nrest\n")
    results_table.into_readme(readme, "new table")
    assert readme.read_text() == "# Title\n\n<!-- results -->\nnew table\n<!-- /results -->\n\nrest\n"
    readme.write_text("# Title without a block\n")
    with pytest.raises(SystemExit):
        results_table.into_readme(readme, "new table")


COMMANDS = """
[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["olecs_core", "olecs_shaper"]

[[bench]]
name = "psrr_split"
command = "python3 benches/psrr_split.py"
cell = ["olecs_core", "olecs_shaper"]

[[bench]]
name = "sequencer"
command = "bash benches/sequencer.sh"
no_corners = "logic"

[[bench]]
name = "other_logic"
command = "true"
no_corners = "logic"
"""


def test_command_benches_name_the_model_or_the_logic(tmp_path):
    config = tmp_path / "commands.toml"
    config.write_text(COMMANDS)
    model = {"name": "model_agreement", "figure": "model.peak_error_pct"}
    logic = {"name": "sequencer_bench", "figure": "sequencer.failures"}
    assert results_table.source(config, model, tmp_path) == "model beside the schematic"
    assert results_table.source(config, logic, tmp_path) == "RTL in Icarus"
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "olecs_core.spice").write_text("")
    assert results_table.source(config, model, tmp_path) == "model beside the extracted core"
    split = {"name": "supply_rejection_by_structure", "figure": "psrr_split.cancellation_db_100k"}
    assert results_table.source(config, split, tmp_path) == "extracted core"
    with pytest.raises(SystemExit, match="no source"):
        results_table.source(config, {"name": "x", "figure": "other_logic.failures"}, tmp_path)
