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


HEAD = "device,model,role,id,vgs,vds,vth,vdsat,margin\n"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def write_corners(folder, margins):
    """operating_points.csv at each corner from {device: (model, role, [margin in V for each corner])}."""
    for index, corner in enumerate(CORNERS):
        (folder / corner).mkdir()
        lines = [f"{device},{model},{role},2e-5,0.6,{0.2 + values[index]},0.4,0.2,{values[index]}"
                 for device, (model, role, values) in margins.items()]
        (folder / corner / "operating_points.csv").write_text(HEAD + "\n".join(lines) + "\n")


@pytest.fixture
def channel(tmp_path):
    write_corners(tmp_path, {
        "m.xdut.xcore.xcsa.xmload.m" + PFET: (PFET, "analog", [0.120, 0.080, 0.0431, 0.110, 0.095]),
        "m.xdut.xcore.xcsa.xmcasc.m" + NFET: (NFET, "analog", [0.200, 0.050, 0.150, 0.180, 0.170]),
        "m.xdut.xcore.xcsa.xmtail.m" + PFET: (PFET, "analog", [0.300, 0.0499, 0.250, 0.280, 0.0125]),
        "m.xdut.xcore.xkrum.xck1.m" + NFET: (NFET, "capacitor", [-0.400, -0.300, -0.350, -0.450, -0.420]),
        "m.xdut.xcore.xinject.xmsw.m" + NFET: (NFET, "switch", [0.010, 0.020, 0.030, 0.040, 0.001]),
    })
    return tmp_path


def test_a_device_under_50mv_at_one_corner_is_listed_with_that_corner(channel):
    low = dict(optable.tight_devices(optable.collect(channel, CORNERS), CORNERS))
    assert [(corner, round(value, 1)) for corner, value in low["m.xdut.xcore.xcsa.xmload.m" + PFET]] == [("ss_cold", 43.1)]


def test_a_device_under_50mv_at_two_corners_is_listed_at_both(channel):
    low = dict(optable.tight_devices(optable.collect(channel, CORNERS), CORNERS))
    assert [(corner, round(value, 1)) for corner, value in low["m.xdut.xcore.xcsa.xmtail.m" + PFET]] == [("ss_hot", 49.9), ("ff_cold", 12.5)]


def test_exactly_50mv_and_devices_that_are_not_analog_are_not_listed(channel):
    low = dict(optable.tight_devices(optable.collect(channel, CORNERS), CORNERS))
    assert sorted(low) == ["m.xdut.xcore.xcsa.xmload.m" + PFET, "m.xdut.xcore.xcsa.xmtail.m" + PFET]
    assert not optable.tight(0.05)
    assert optable.tight(0.0499)
    assert optable.tight(-0.2)


def test_the_document_begins_with_the_list(channel):
    text = optable.document(channel, CORNERS, "a test run")
    start = text.index("Analog devices under 50 mV of saturation margin at tt, ss_hot, ss_cold, ff_hot and ff_cold:")
    assert start < text.index("Saturation margin at each corner")
    listed = [line for line in text[start:].splitlines()[2:] if line.startswith("- ")]
    assert listed == ["- xdut.xcore.xcsa.xmload (pfet_01v8_lvt): 43.1 mV at ss_cold",
                      "- xdut.xcore.xcsa.xmtail (pfet_01v8_lvt): 49.9 mV at ss_hot, 12.5 mV at ff_cold"]
    assert "a test run" in text
    for corner in CORNERS:
        assert f"Operating points at {corner}" in text


def test_the_margin_table_has_a_column_for_each_corner(channel):
    text = optable.document(channel, CORNERS, "a test run")
    row = next(line for line in text.splitlines() if line.startswith("xdut.xcore.xcsa.xmtail "))
    assert row.split()[-5:] == ["300", "50", "250", "280", "12"]


def test_no_device_under_50mv_says_so(tmp_path):
    write_corners(tmp_path, {"m.xdut.xm1.m" + NFET: (NFET, "analog", [0.1, 0.2, 0.3, 0.4, 0.05])})
    text = " ".join(optable.document(tmp_path, CORNERS, "a test run").split())
    assert "No analog device is under 50 mV of saturation margin at tt, ss_hot, ss_cold, ff_hot and ff_cold." in text
    assert "- xdut" not in text


def test_a_missing_corner_fails(channel):
    (channel / "ff_hot" / "operating_points.csv").unlink()
    with pytest.raises(SystemExit, match="ff_hot"):
        optable.document(channel, CORNERS, "a test run")
    with pytest.raises(SystemExit):
        optable.collect(channel, ["tt", "ss_cold"] + ["ff_typ"])


def test_a_device_missing_at_one_corner_fails(channel):
    table = channel / "ss_cold" / "operating_points.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(True) if "xmcasc" not in line))
    with pytest.raises(SystemExit, match="ss_cold"):
        optable.collect(channel, CORNERS)


def test_a_garbled_table_fails(channel):
    table = channel / "tt" / "operating_points.csv"
    table.write_text(table.read_text().replace(",2e-5,", ",twenty,", 1))
    with pytest.raises(SystemExit):
        optable.collect(channel, CORNERS)
    table.write_text(table.read_text().replace(",twenty,", ",2e-5,").replace(",0.12\n", ",nan\n"))
    with pytest.raises(SystemExit, match="not finite"):
        optable.collect(channel, CORNERS)
    table.write_text(HEAD)
    with pytest.raises(SystemExit):
        optable.collect(channel, CORNERS)
    table.write_text("device,margin\nm.xdut.xm1,0.1\n")
    with pytest.raises(SystemExit):
        optable.collect(channel, CORNERS)


def test_collect_needs_a_table_for_each_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "operating_points.csv").write_text(
        HEAD + "m.xdut.xm1.mn,sky130_fd_pr__nfet_01v8,analog,1e-6,0.6,0.5,0.4,0.1,0.4\n")
    assert "m.xdut.xm1.mn" in optable.collect(tmp_path, ["tt"])["tt"]
    with pytest.raises(SystemExit):
        optable.collect(tmp_path, ["tt", "ss_cold"])


def test_roles_keep_switches_and_capacitors_out_of_the_judged_set():
    assert optable.role("m.xdut.xcore.xcsa.xmin.msky130_fd_pr__pfet_01v8_lvt") == "analog"
    assert optable.role("m.xdut.xcore.xkrum.xck1.msky130_fd_pr__nfet_01v8_lvt") == "capacitor"
    assert optable.role("m.xdut.xcore.xinject.xmhin.msky130_fd_pr__nfet_01v8") == "switch"
    assert optable.role("m.xdut.xcomparator.xmin.msky130_fd_pr__nfet_01v8") == "latch or logic"
