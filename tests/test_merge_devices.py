import pytest

from gabrel import merge_devices


def devices(text):
    return [line for line in text if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_their_count():
    lines = ["* cell, extracted by Magic",
             "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=2 w=4 l=0.15",
             "X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=3 ps=12 w=4 l=0.15",
             "Cw0 d vss 1e-15"]
    text, fingers, count = merge_devices.merge(lines)
    assert (fingers, count) == (2, 1)
    line = devices(text)[0]
    assert line.startswith("X0 d g s vss sky130_fd_pr__nfet_01v8 ")
    # the second finger's drain is s, so its junction is swapped before the mean
    assert "ad=2 as=0.5 pd=8 ps=2" in line
    assert line.endswith("w=4 l=0.15 m=2 mult=2")
    assert "Cw0 d vss 1e-15" in text


def test_fingers_that_differ_stay_apart():
    lines = ["X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15",
             "X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
             "X2 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=0.15",
             "X3 d h s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15",
             "X4 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5"]
    text, fingers, count = merge_devices.merge(lines)
    assert (fingers, count) == (5, 5)
    assert all(line.endswith("m=1 mult=1") for line in devices(text))


def test_scale_suffixes_are_read():
    lines = ["X0 a g b vss sky130_fd_pr__pfet_01v8 ad=2k pd=1.5meg as=3m ps=4u w=1 l=3.2",
             "X1 a g b vss sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=3.2"]
    text, _, _ = merge_devices.merge(lines)
    assert "ad=1000 as=0.0015 pd=750000 ps=2e-06" in devices(text)[0]


def test_other_devices_are_kept_as_they_are():
    lines = ["X0 in_p pad_p sky130_fd_pr__cap_mim_m3_1 l=9 w=9",
             "X1 in_p vb vss sky130_fd_pr__res_high_po_1p41 l=2.8"]
    text, fingers, count = merge_devices.merge(lines)
    assert text == lines and (fingers, count) == (0, 0)


@pytest.mark.parametrize("line", [
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.15 m=2",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=4 l=0.15",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=one ps=4 w=4 l=0.15",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps4 w=4 l=0.15",
])
def test_garbled_devices_fail(line):
    with pytest.raises(ValueError):
        merge_devices.merge([line])


def test_a_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n.subckt empty a\n.ends\n")
    with pytest.raises(SystemExit):
        merge_devices.main([str(netlist), str(tmp_path / "out.spice")])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_devices.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
