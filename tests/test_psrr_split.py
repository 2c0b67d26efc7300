"""Known-answer tests for the supply split in benches/psrr_split.py."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import psrr_split as split  # noqa: E402

CASES = Path(__file__).parent / "cases"
RESULTS = (CASES / "psrr_split_results.txt").read_text()


def project_deck(core_text):
    return split.deck("header.spice", "cells.spice", core_text, (ROOT / "cells" / "olecs.sp").read_text(),
                      (ROOT / "benches" / "lib" / "bias.sp").read_text(), (ROOT / "benches" / "psrr.sp").read_text())


def lines_of(text, first, last):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    return lines[start:lines.index(last, start) + 1]


# family assignment

def test_the_first_family_that_owns_a_net_takes_the_element():
    families = (("first", ("a", "b*")), ("second", ("c", "a")))
    elements = [("x1", ["vdd", "c", "a", "vdd"], []), ("x2", ["c", "vdd"], []), ("x3", ["bee", "vdd"], []),
                ("x4", ["vdd", "vdd"], []), ("x5", ["d", "vss", "vdd"], []), ("x6", ["a", "c"], [])]
    assert split.assign(elements, families) == {"x1": "first", "x2": "second", "x3": "first", "x4": "rest",
                                                "x5": "rest"}
    assert split.assign(list(reversed(elements)), tuple(reversed(families)))["x1"] == "second"


def test_the_core_table_on_a_small_core():
    _, core = split.flatten((CASES / "psrr_split_core.sp").read_text(), "olecs_core")
    chosen = split.assign(core, split.CORE_FAMILIES)
    assert chosen == {"xmcap": "tail", "xmtail": "tail", "xrt": "tail", "xmtail2": "tail", "xrt2": "tail",
                      "xmbsrc": "boost", "xmcp": "mirror",
                      "xrpb": "mirror", "cw5": "reference", "xmdummy": "rest", "xmgate": "rest", "cw1": "wiring",
                      "cw2": "rest", "cw3": "rest"}
    moved = split.moved(core, chosen)
    assert "xmcap vdd_tail xcsa_pbias vdd_tail vdd_tail sky130_fd_pr__pfet_01v8_lvt w=10 l=5" in moved
    assert "xmcp xcsa_high xcsa_pcasc xcsa_load_out vdd_mirror sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2" in moved
    assert "xmgate vss vdd_rest vss vss sky130_fd_pr__nfet_01v8 w=1 l=1" in moved
    assert "cw4 in csa_out 1e-15" in moved
    assert not any(" vdd " in f" {line} " for line in moved)


def test_the_deck_moves_every_vdd_connection():
    text, members = project_deck((CASES / "psrr_split_core.sp").read_text())
    assert {family: len(elements) for family, elements in members.items()} == {
        "tail": 5, "reference": 1, "mirror": 2, "fold": 0, "boost": 1, "follower": 0, "krummenacher": 0,
        "injection": 0, "wiring": 1, "shaper": 1, "comparator": 1, "bench_csa": 3, "bench_krum": 3,
        "bench_sh": 3, "bench_cmp": 3, "rest": 4}
    core = lines_of(text, ".subckt olecs_core_split", ".ends olecs_core_split")
    channel = lines_of(text, ".subckt olecs ", ".ends olecs")
    bias = lines_of(text, ".subckt olecs_bench_bias", ".ends olecs_bench_bias")
    assert core[0] == ".subckt olecs_core_split vdd vss in csa_out ibias_csa"
    assert not any("vdd" in line.split() for line in core[1:] + bias[1:])
    assert "Xcore vdd vss in csa_out vref_csa vref_krum ibias_csa ibias_krum strobe vinj_lo vinj_hi " \
           "olecs_core_split" in channel
    assert "Xshaper vdd_shaper vss csa_out shout vref_sh ibias_sh olecs_shaper" in channel
    assert "Icsa vdd_bench_csa ibias_csa 20u" in bias
    assert "Ccmppar vdd_bench_cmp ibias_cmp 1p" in bias
    assert "Vfam_tail vdd_tail vdd dc 0 ac 0" in text and "vdd_fold" not in text
    assert "Vsupply supply 0 dc {vdd} ac 1" in text


def test_the_runs_switch_one_source_at_a_time():
    text, members = project_deck((CASES / "psrr_split_core.sp").read_text())
    runs = [family for family, elements in members.items() if elements]
    switches = [line for line in text.splitlines() if line.startswith(("alter", "ac ", "echo"))]
    expected = [split.AC, 'echo "run channel $curplot" >> psrr_split.txt', "alter vsupply acmag = 0"]
    for index, run in enumerate(runs):
        expected += ([f"alter vfam_{runs[index - 1]} acmag = 0"] if index else []) + \
                    [f"alter vfam_{run} acmag = 1", split.AC, f'echo "run {run} $curplot" >> psrr_split.txt']
    assert switches == expected
    assert "print channel_re_100k channel_im_100k channel_re_1meg channel_im_1meg frequency_100k " \
           "frequency_1meg >> psrr_split.txt" in text


@pytest.mark.parametrize("change, message", [
    (lambda: split.CORE_FAMILIES + (("tail", ("in",)),), "two families"),
    (lambda: split.CORE_FAMILIES + (("largest", ("in",)),), "taken by a figure"),
    (lambda: split.CORE_FAMILIES + (("supply", ("vd*",)),), "claims a supply net"),
])
def test_a_bad_family_table_fails(monkeypatch, change, message):
    monkeypatch.setattr(split, "CORE_FAMILIES", change())
    with pytest.raises(split.SplitError, match=message):
        project_deck((CASES / "psrr_split_core.sp").read_text())


def test_a_channel_without_a_block_fails():
    text = (ROOT / "cells" / "olecs.sp").read_text().replace("Xcomparator ", "Xcomp ")
    with pytest.raises(split.SplitError, match="no instance xcomparator"):
        split.deck("h", "n", (CASES / "psrr_split_core.sp").read_text(), text,
                   (ROOT / "benches" / "lib" / "bias.sp").read_text(), (ROOT / "benches" / "psrr.sp").read_text())


# flattening

def test_a_hierarchical_core_is_flattened_with_extracted_names():
    ports, flat = split.flatten((CASES / "psrr_split_hierarchy.sp").read_text(), "olecs_core")
    assert ports == ["vdd", "vss", "in", "csa_out"]
    nodes = {name: found for name, found, _ in flat}
    assert nodes == {
        "x_xcsa_xmin": ["csa_out", "in", "xcsa_tail", "vdd"],
        "r_xcsa_xbias_r1": ["xcsa_tail", "xcsa_xbias_mid"],
        "x_xcsa_xbias_xm1": ["xcsa_xbias_mid", "vss", "vdd", "vdd"],
        "c_xcsa_c1": ["csa_out", "0"],
        "x_xkrum_xmin": ["in", "csa_out", "xkrum_tail", "vdd"],
        "r_xkrum_xbias_r1": ["xkrum_tail", "xkrum_xbias_mid"],
        "x_xkrum_xbias_xm1": ["xkrum_xbias_mid", "vss", "vdd", "vdd"],
        "c_xkrum_c1": ["in", "0"],
        "xcf": ["in", "csa_out"]}
    rest = {name: words for name, _, words in flat}
    assert rest["x_xcsa_xmin"] == ["sky130_fd_pr__pfet_01v8_lvt", "w=2", "l=1"]
    assert rest["x_xcsa_xbias_xm1"] == ["sky130_fd_pr__pfet_01v8", "w=1", "l=1"]


@pytest.mark.parametrize("old, new, message", [
    ("Xbias tail vss vdd inner", "Xbias tail vss vdd inner k=2", "passes parameters"),
    ("Xbias tail vss vdd inner", "Xbias tail vdd inner", "2 nodes where inner has 3 ports"),
    ("C1 out 0 1p", "Q1 out in 0 npn", "no terminals known for element Q1"),
    (".ends amp", "", "amp has no .ends"),
    ("C1 out 0 1p", "Xloop out in vdd vss amp", "instantiates itself"),
])
def test_a_netlist_that_cannot_be_flattened_fails(old, new, message):
    text = (CASES / "psrr_split_hierarchy.sp").read_text()
    assert old in text
    with pytest.raises(split.SplitError, match=message):
        split.flatten(text.replace(old, new), "olecs_core")


# figures

def test_responses_of_known_results():
    found = split.responses(RESULTS, ["channel", "tail", "mirror"])
    assert found == {"channel": (0.01 + 0.01j, 0.15 - 0.1j), "tail": (0.05 + 0.02j, 0.1 - 0.2j),
                     "mirror": (-0.04 - 0.01j, 0.05 + 0.1j)}


@pytest.mark.parametrize("old, new, message", [
    ("mirror_im_1meg = 1.0000000000e-01\n", "", "no figure mirror_im_1meg"),
    ("tail_re_100k = 5.0000000000e-02", "tail_re_100k = 5.0x", "not a number"),
    ("tail_re_100k = 5.0000000000e-02", "tail_re_100k = nan", "not a number"),
    ("run mirror ac3", "run mirror ac2", "one AC plot"),
    ("run mirror ac3\n", "", "0 AC runs of mirror"),
    ("run tail ac2\n", "run tail ac2\nrun tail ac4\n", "2 AC runs of tail"),
    ("frequency_1meg = 1.0000000000e+06", "frequency_1meg = 1.0000000000e+05", "AC point for 1meg"),
])
def test_garbled_results_fail(old, new, message):
    assert old in RESULTS
    with pytest.raises(split.SplitError, match=message):
        split.responses(RESULTS.replace(old, new), ["channel", "tail", "mirror"])


def test_empty_results_fail():
    with pytest.raises(split.SplitError, match="0 AC runs of channel"):
        split.responses("", ["channel", "tail"])


def test_figures_of_the_known_results():
    found = split.responses(RESULTS, ["channel", "tail", "mirror"])
    result = split.figures(found, ["tail", "mirror"])
    assert result["channel_db_100k"] == pytest.approx(40 - 10 * math.log10(2))
    assert result["tail_db_100k"] == pytest.approx(-10 * math.log10(0.0029))
    assert result["mirror_db_1meg"] == pytest.approx(-10 * math.log10(0.0125))
    assert result["largest_db_100k"] == pytest.approx(-10 * math.log10(0.0029))
    assert result["largest_db_1meg"] == pytest.approx(-10 * math.log10(0.05))
    assert result["cancellation_db_100k"] == pytest.approx(40 - 10 * math.log10(2) + 10 * math.log10(0.0029))
    assert result["sum_error_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("families", [["small", "large"], ["large", "small"]])
def test_the_largest_path_in_both_orders(families):
    # 0.1 is 20 dB and 0.05 is 26 dB; the whole is their sum at 100 kHz
    found = {"channel": (0.05 + 0j, 0.3 + 0j), "large": (0.1 + 0j, 0.1 + 0j), "small": (-0.05 + 0j, 0.2 + 0j)}
    result = split.figures(found, families)
    assert result["largest_db_100k"] == pytest.approx(20.0)
    assert result["cancellation_db_100k"] == pytest.approx(-20 * math.log10(0.05) - 20.0)
    assert result["largest_db_1meg"] == pytest.approx(-20 * math.log10(0.2))
    assert result["cancellation_db_1meg"] == pytest.approx(-20 * math.log10(0.3) + 20 * math.log10(0.2))
    assert result["sum_error_db"] == pytest.approx(0, abs=1e-9)


def test_the_sum_error_sees_size_and_phase():
    found = {"channel": (0.01 + 0j, 0.1 + 0j), "one": (0.0101 + 0j, 0.1 + 0j)}
    assert split.figures(found, ["one"])["sum_error_db"] == pytest.approx(20 * math.log10(1.01))
    turned = {"channel": (0.01 + 0j, 0.1 + 0j), "one": (0.01 + 0j, 0.1j)}
    assert split.figures(turned, ["one"])["sum_error_db"] == pytest.approx(20 * math.log10(1 + math.sqrt(2)))


def test_a_silent_family_fails():
    with pytest.raises(split.SplitError, match="no rejection"):
        split.figures({"channel": (0.01 + 0j, 0.1 + 0j), "one": (0j, 0.1 + 0j)}, ["one"])


# the bench

@pytest.fixture
def bench(tmp_path, monkeypatch):
    members = {"tail": [("x1", ["vdd_tail"])], "mirror": [("x2", ["vdd_mirror"])], "boost": [],
               "rest": []}
    monkeypatch.setattr(split, "deck", lambda *arguments: ("* deck\n", members))
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def run(results):
        def ngspice(folder, names):
            if results is not None:
                (folder / "psrr_split.txt").write_text(results)
            return {"psrr_split": "ngspice log\n"}
        monkeypatch.setattr(split.model_bench, "run_decks", ngspice)
        split.main()
    return run


def test_the_bench_prints_its_figures_and_table(bench, capsys):
    bench(RESULTS)
    out = capsys.readouterr().out
    assert "channel_db_100k = 36.9897\n" in out
    assert "sum_error_db = 0.0000\n" in out
    assert "boost                 0  not run" in out
    assert "tail                  1      25.376       21.80" in out


def test_a_split_that_does_not_add_up_fails(bench, capsys):
    with pytest.raises(SystemExit) as stopped:
        bench(RESULTS.replace("mirror_re_100k = -4.000000000e-02", "mirror_re_100k = -4.010000000e-02"))
    assert "add up" in str(stopped.value.code)
    assert " = " not in capsys.readouterr().out


def test_results_without_a_run_fail(bench, capsys):
    with pytest.raises(SystemExit) as stopped:
        bench(RESULTS.split("run mirror")[0])
    assert "AC runs of mirror" in str(stopped.value.code)
    assert capsys.readouterr().out == ""


def test_missing_results_fail(bench, tmp_path, capsys):
    (tmp_path / "psrr_split.txt").write_text(RESULTS)
    with pytest.raises(SystemExit) as stopped:
        bench(None)
    assert "wrote no psrr_split.txt" in str(stopped.value.code)
    assert capsys.readouterr().out == ""


def test_an_ngspice_error_stops_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(split, "deck", lambda *arguments: ("* broken\n.include no_such_file.sp\n.end\n",
                                                           {"tail": [("x1", ["vdd_tail"])]}))
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(SystemExit) as stopped:
        split.main()
    assert "ngspice failed on psrr_split.sp" in str(stopped.value.code)
    assert capsys.readouterr().out == ""
