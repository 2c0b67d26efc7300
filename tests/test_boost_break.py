"""Known-answer tests for the boost-loop break in benches/boost_break.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import boost_break  # noqa: E402

CASES = Path(__file__).parent / "cases"
CSA = (ROOT / "cells" / "csa.sp").read_text()
CORE = (ROOT / "cells" / "olecs_core.sp").read_text()


def instance(lines, name):
    return next(line.split() for line in lines if line.split()[0].lower() == name)


def test_the_cell_is_broken_at_each_cascode_gate():
    lines = boost_break.broken_csa(CSA)
    assert lines[0].split()[:2] == [".subckt", "olecs_csa_boost_break"]
    assert lines[0].split()[-4:] == ["gate_out", "gate_out_cascode", "gate_ref", "gate_ref_cascode"]
    assert instance(lines, "xmcn_out")[1:5] == ["high", "gate_out_cascode", "fold_out", "vss"]
    assert instance(lines, "xmcn_ref")[1:5] == ["mirror", "gate_ref_cascode", "fold_ref", "vss"]
    assert instance(lines, "xmboost_out")[1] == "gate_out"
    assert instance(lines, "xmbsrc_ref")[1] == "gate_ref"
    assert sum("_cascode" in line for line in lines) == 3


def test_the_deck_breaks_one_loop_per_copy():
    text = boost_break.deck("header.spice", "cells.spice", CSA, CORE)
    assert "Xcsa vdd vss in csa_out vref_csa ibias_csa gate_out gate_out_cascode gate_ref gate_ref_cascode " \
           "olecs_csa_boost_break" in text
    assert "+ amp_boost_out fb_boost_out gate_ref_boost_out gate_ref_boost_out olecs_core_boost_break" in text
    assert "+ gate_out_boost_ref gate_out_boost_ref amp_boost_ref fb_boost_ref olecs_core_boost_break" in text
    assert "set names = ( boost_out_pm_deg boost_ref_pm_deg )" in text


def test_the_break_follows_a_new_bias_net_and_continuation_lines():
    assert "XMbsrc_out gate_out bbias" in CSA
    moved = CSA.replace("XMbsrc_out gate_out bbias", "XMbsrc_out gate_out boost_bias")
    moved = moved.replace("XMcn_out high gate_out fold_out vss", "XMcn_out high\n+ gate_out fold_out vss")
    lines = boost_break.broken_csa(moved)
    assert instance(lines, "xmcn_out")[1:5] == ["high", "gate_out_cascode", "fold_out", "vss"]
    assert instance(lines, "xmbsrc_out")[1:3] == ["gate_out", "boost_bias"]


@pytest.mark.parametrize("old, new, message", [
    ("XMcn_out ", "XMcasc_out ", "0 instances named xmcn_out"),
    ("XMboost_ref ", "XMamp_ref ", "0 instances named xmboost_ref"),
    ("XMcn_ref mirror gate_ref", "XMcn_ref mirror ncasc", "gate of xmcn_ref is not on gate_ref"),
    ("XMboost_out gate_out", "XMboost_out boost_drain", "xmboost_out does not drive gate_out"),
    (".subckt olecs_csa ", ".subckt olecs_amplifier ", "0 definitions of .subckt olecs_csa"),
    (".ends olecs_csa", "", "has no .ends"),
    ("XMref ibias", "XMref gate_out_cascode", "gate_out_cascode is taken"),
])
def test_a_missing_instance_or_net_fails(old, new, message):
    assert old in CSA
    with pytest.raises(boost_break.BreakError, match=message):
        boost_break.broken_csa(CSA.replace(old, new))


def test_a_core_without_the_amplifier_or_with_a_new_port_fails():
    with pytest.raises(boost_break.BreakError, match="0 instances of olecs_csa"):
        boost_break.broken_core(CORE.replace(" olecs_csa\n", " olecs_other\n"))
    with pytest.raises(boost_break.BreakError, match="port boost_bias"):
        boost_break.deck("header.spice", "cells.spice", CSA, CORE.replace("vinj_hi\n", "vinj_hi boost_bias\n", 1))


def test_figures_of_a_known_log():
    found = boost_break.figures((CASES / "boost_break_log.txt").read_text())
    assert found == pytest.approx({"boost_out_pm_deg": 9.4074, "boost_out_crossover_mhz": 93.2622,
                                   "boost_ref_pm_deg": 14.8081, "boost_ref_crossover_mhz": 70.8426})


@pytest.mark.parametrize("old, new, message", [
    ("boost_ref_pm_deg = 14.8081", "boost_ref_pm_deg = ", "not a number"),
    ("boost_ref_pm_deg = 14.8081", "boost_ref_pm_deg = nan", "not a number"),
    ("crossover_boost_out = 9.32622E+07", "crossover_boost_out = 9.3x", "not a number"),
    ("crossover_boost_out = 9.32622E+07", "crossover_boost_out = 0", "no crossover"),
    ("boost_out_pm_deg = 9.4074\n", "", "0 lines of boost_out_pm_deg"),
    ("boost_out_pm_deg = 9.4074\n", "boost_out_pm_deg = 9.4074\n" * 2, "2 lines of boost_out_pm_deg"),
])
def test_a_garbled_or_missing_figure_fails(old, new, message):
    log = (CASES / "boost_break_log.txt").read_text()
    assert old in log
    with pytest.raises(boost_break.BreakError, match=message):
        boost_break.figures(log.replace(old, new))


def test_a_broken_cell_stops_the_bench_before_any_figure(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "csa.sp").write_text(CSA.replace("XMcn_out ", "XMcasc_out "))
    (cells / "olecs_core.sp").write_text(CORE)
    monkeypatch.setattr(boost_break, "CELLS", cells)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    with pytest.raises(SystemExit) as stopped:
        boost_break.main()
    assert "xmcn_out" in str(stopped.value.code)
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "boost_break.sp").exists()
