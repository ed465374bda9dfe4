import shutil

import pytest

from gabrel import netcheck

CASES = "tests/cases/netcheck"


def faults_with(tmp_path, extra):
    shutil.copy(f"{CASES}/top.spice", tmp_path / "top.spice")
    text = (tmp_path / "top.spice").read_text().replace(".ends\n.subckt leaf", extra + "\n.ends\n.subckt leaf")
    (tmp_path / "top.spice").write_text(text)
    return netcheck.flatten("top", netcheck.subcircuits(tmp_path))[0]


def test_clean_cell_passes():
    faults, devices = netcheck.flatten("top", netcheck.subcircuits(CASES))
    assert faults == []
    assert devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_0p35"}


@pytest.mark.parametrize("line", [
    "bgain a b v=2*v(a)", "egain a b a vss 10", "gsteer a b a vss 1m", "fmirror a b vsense 1", "hgain a b vsense 1k",
    "sswitch a b a vss sw", "wswitch a b vsense sw", "aideal a b model", "vsense a b 0", "isource a b 1u",
    "ltank a b 1n", "r1 a b 50", "c1 a vss 1p", "xdelay a b ideal_delay"])
def test_each_ideal_element_is_caught(tmp_path, line):
    faults = faults_with(tmp_path, line)
    assert len(faults) == 1
    assert faults[0].startswith(f"top.{line.split()[0]}")


def test_lane_is_transistors_only():
    faults, devices = netcheck.flatten("rx_lane", netcheck.subcircuits("spice"))
    assert faults == []
    assert any("fet" in device for device in devices)
