"""Tests for scripts/optable.py on a small made-up channel."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
import optable  # noqa: E402

NETLIST = """
.subckt olecs vdd vss in out
Xcore vdd vss in mid core
XR1 mid out vss sky130_fd_pr__res_high_po_0p35 l=10
.ends
.subckt core vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinject vdd vss in switch
.ends
.subckt switch vdd vss in
XM3 in vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_every_transistor_is_found_with_its_path():
    found = list(optable.transistors(optable.subcircuits(NETLIST), "olecs", "xdut"))
    assert found == [("m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8"),
                     ("m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"),
                     ("m.xdut.xcore.xinject.xm3.msky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8")]


def test_a_missing_subcircuit_fails():
    with pytest.raises(SystemExit):
        list(optable.transistors(optable.subcircuits(NETLIST), "absent", "xdut"))


def test_margin_takes_magnitudes_for_either_polarity():
    assert optable.margin({"vds": 0.5, "vdsat": 0.2}) == pytest.approx(0.3)
    assert optable.margin({"vds": -0.5, "vdsat": -0.2}) == pytest.approx(0.3)
    assert optable.margin({"vds": -0.1, "vdsat": 0.3}) == pytest.approx(-0.2)


def test_parse_needs_every_column_of_every_device():
    names = ["m.x1.xm1.mn", "m.x1.xm2.mp"]
    text = "\n".join(f"@{name}[{column}] = 1.0e-3" for name in names for column in optable.COLUMNS)
    assert optable.parse(text, names)["m.x1.xm2.mp"]["vdsat"] == pytest.approx(1e-3)
    with pytest.raises(SystemExit):
        optable.parse(text.replace("@m.x1.xm2.mp[vds] = 1.0e-3", "@m.x1.xm2.mp[vds] = "), names)


def test_collect_needs_a_table_for_each_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "operating_points.csv").write_text(
        "device,model,role,id,vgs,vds,vth,vdsat,margin\nm.xdut.xm1.mn,sky130_fd_pr__nfet_01v8,analog,1e-6,0.6,0.5,0.4,0.1,0.4\n")
    assert "xdut.xm1" in optable.collect(tmp_path, ["tt"])
    with pytest.raises(SystemExit):
        optable.collect(tmp_path, ["tt", "ss_cold"])


def test_roles_keep_switches_and_capacitors_out_of_the_judged_set():
    assert optable.role("m.xdut.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8_lvt") == "analog"
    assert optable.role("m.xdut.xcore.xkrum.xck1.msky130_fd_pr__nfet_01v8_lvt") == "capacitor"
    assert optable.role("m.xdut.xcore.xinject.xmhin.msky130_fd_pr__nfet_01v8") == "switch"
    assert optable.role("m.xdut.xcomparator.xmin.msky130_fd_pr__nfet_01v8") == "latch or logic"
