"""Known-answer tests for benches/noise_shares.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import noise_shares  # noqa: E402

LOG = (Path(__file__).parent / "cases" / "noise_log.txt").read_text()


def test_shares_divide_each_block_by_the_gain():
    found, whole = noise_shares.shares(LOG)
    assert whole == pytest.approx(2500)
    assert found["csa"] == pytest.approx((2000, 1000))
    assert found["shaper"] == pytest.approx((1200, 0))
    assert found["detector"] == pytest.approx((900, 0))
    assert found["bench"] == pytest.approx((0, 0))


def test_blocks_go_by_path_in_either_order():
    assert noise_shares.block("m.xdut.xcore.xcsa.xm1.msky130_fd_pr__nfet_01v8") == "csa"
    assert noise_shares.block("m.xdut.xcore.xkrum.xma1.msky130_fd_pr__pfet_01v8_lvt") == "krummenacher"
    assert noise_shares.block("r.xbias.rcsa") == "bench"
    assert noise_shares.block("rsupply") == "bench"


def test_a_missing_gain_fails():
    with pytest.raises(ValueError):
        noise_shares.shares(LOG.replace("volts_per_electron = 2.000000e-06\n", ""))


def test_a_garbled_device_value_fails():
    with pytest.raises(ValueError):
        noise_shares.shares(LOG.replace("= 2.400000e-03\nonoise_total_r.xdut.xshaper.xnetwork.xr1.x0.rbody_1overf", "= 2.4e-0x\nonoise_total_r.xdut.xshaper.xnetwork.xr1.x0.rbody_1overf"))


def test_devices_that_miss_the_total_fail():
    with pytest.raises(ValueError):
        noise_shares.shares(LOG.replace("onoise_total = 5.000000e-03", "onoise_total = 1.000000e-02"))


def test_the_command_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_shares.main() == 1
