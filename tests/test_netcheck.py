import os
import tomllib
from pathlib import Path

import pytest

from gabrel import lane, netcheck

CASES = Path("tests/cases/netcheck")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def faults_with(tmp_path, extra):
    text = (CASES / "top.spice").read_text().replace(".ends\n.subckt leaf", extra + "\n.ends\n.subckt leaf")
    (tmp_path / "top.spice").write_text(text)
    return netcheck.check(tmp_path / "top.spice", "top")[0]


def test_kit_devices_come_from_the_kit():
    devices = netcheck.kit_devices()
    for name in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_high_po_0p35",
                 "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_generic_po"):
        assert name in devices
    assert "sky130_fd_pr__nfet_01v8_ideal" not in devices
    assert not any(name.startswith("sky130_fd_pr__model__") for name in devices)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ValueError):
        netcheck.kit_devices(tmp_path / "nokit")


def test_clean_deck_passes():
    faults, notes, devices = netcheck.check(CASES / "clean.sp", "top")
    assert faults == [] and notes == []
    assert devices == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_0p35"}


@pytest.mark.parametrize("case, top, fault", [
    ("unknown_device", "top", "top.xm1: sky130_fd_pr__nfet_01v8_ideal is neither"),
    ("kit_name_redefined", "top", "top.xm1: sky130_fd_pr__nfet_01v8 is the kit's name"),
    ("wire_between_nets", "outer", "outer.cwire_ab: a wire estimate must run from a net to vss"),
    ("wire_too_large", "outer", "outer.cwire_a: the wire estimate 1p lies outside"),
    ("wire_resistor", "outer", "outer.rwire_a: an ideal element (resistor)"),
    ("wire_parameter", "outer", "outer.cwire_a: the wire estimate's value {wire} is not a number"),
    ("duplicate_ideal_first", "top", "top.xleaf.bgain: an ideal element (behavioural source)"),
])
def test_planted_case_is_caught(case, top, fault):
    faults = netcheck.check(CASES / f"{case}.sp", top)[0]
    assert len(faults) == 1
    assert faults[0].startswith(fault)


def test_first_duplicate_is_kept_as_ngspice_does():
    faults, notes, devices = netcheck.check(CASES / "duplicate_clean_first.sp", "top")
    assert faults == []
    assert len(notes) == 1 and "a different .subckt leaf ignored" in notes[0]
    faults, notes, _ = netcheck.check(CASES / "duplicate_ideal_first.sp", "top")
    assert len(notes) == 1 and "leaf_ideal.spice" in notes[0].split("ignored")[1]


def test_equal_copies_of_a_cell_pass_quietly(tmp_path):
    deck = tmp_path / "deck.sp"
    top = (CASES / "top.spice").resolve()
    deck.write_text(f"the same cells twice\n.include {top}\n.include {tmp_path / 'copy.spice'}\n.end\n")
    (tmp_path / "copy.spice").write_text(top.read_text())
    faults, notes, _ = netcheck.check(deck, "top")
    assert faults == [] and notes == []


def test_includes_are_followed_from_the_including_file():
    faults, _, devices = netcheck.check(CASES / "nested.sp", "top")
    assert faults == []
    assert "sky130_fd_pr__nfet_01v8" in devices


def test_kit_files_are_not_read_as_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"kit first\n.include {KIT / 'continuous' / 'models_fet.spice'}\n.include {(CASES / 'top.spice').resolve()}\n.end\n")
    faults, notes, _ = netcheck.check(deck, "top")
    assert faults == [] and notes == []


@pytest.mark.parametrize("line", [
    "bgain a b v=2*v(a)", "egain a b a vss 10", "gsteer a b a vss 1m", "fmirror a b vsense 1", "hgain a b vsense 1k",
    "sswitch a b a vss sw", "wswitch a b vsense sw", "aideal a b model", "vsense a b 0", "isource a b 1u",
    "ltank a b 1n", "r1 a b 50", "c1 a vss 1p", "xdelay a b ideal_delay", "mswitch a b vss vss nmos", ".model nmos nmos"])
def test_each_ideal_element_is_caught(tmp_path, line):
    faults = faults_with(tmp_path, line)
    assert len(faults) == 1
    assert faults[0].startswith(f"top.{line.split()[0]}")


def test_command_line_exit_codes(capsys):
    assert netcheck.main([str(CASES / "clean.sp"), "--top", "top"]) == 0
    assert netcheck.main([str(CASES / "clean.sp"), str(CASES / "wire_too_large.sp"), "--top", "outer"]) == 1
    assert netcheck.main([str(CASES / "missing_include.sp"), "--top", "top"]) == 1
    assert "absent.spice: missing" in capsys.readouterr().out


EXTRACTED = """* leaf, extracted by Magic
.subckt leaf a b vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 2.5e-16
Cw1 b vss 1.2e-15
Rtie0 vss vdd 1m
Rfloat0 island 0 1e15
.ends leaf
"""


def extracted_deck(tmp_path, leaf):
    (tmp_path / "leaf.spice").write_text(leaf)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"extracted leaf\n.include {tmp_path / 'leaf.spice'}\n"
                    ".subckt top a b vdd vss\nxleaf a b vdd vss leaf\ncwire_a a vss 5f\n.ends\n.end\n")
    return deck


def test_extracted_cell_passes_with_its_parasitics(tmp_path):
    faults, notes, devices = netcheck.check(extracted_deck(tmp_path, EXTRACTED), "top")
    assert faults == [] and notes == []
    assert devices == {"sky130_fd_pr__nfet_01v8"}


def test_the_projects_extraction_passes_under_its_title(tmp_path):
    leaf = EXTRACTED.replace("* leaf, extracted by Magic\n", "* leaf, extracted by the project\n* leaf\n")
    faults, notes, _ = netcheck.check(extracted_deck(tmp_path, leaf), "top")
    assert faults == [] and notes == []


@pytest.mark.parametrize("change, fault", [
    (("* leaf, extracted by Magic\n", ""), "top.xleaf.Cw0: an ideal element (capacitor)"),
    (("* leaf, extracted", "* other, extracted"), "top.xleaf.Cw0: an ideal element (capacitor)"),
    (("Rtie0 vss vdd 1m\n", "vbad a vss 0.5\n"), "top.xleaf.vbad: an ideal element (voltage source)"),
    (("* leaf, extracted by Magic\n", "* leaf, extracted by the project\n.param x=1\n"),
     "top.xleaf.Cw0: an ideal element (capacitor)"),
])
def test_parasitics_pass_only_in_an_extracted_cell(tmp_path, change, fault):
    faults = netcheck.check(extracted_deck(tmp_path, EXTRACTED.replace(*change)), "top")[0]
    assert faults and faults[0] == fault


def test_lane_deck_is_transistors_only(tmp_path):
    # the deck as the lane bench writes it, with the cells as the sign-off tool gathers them
    config = tomllib.loads(Path("signoff/gabrel.toml").read_text())
    cells = config["library"]["cells"] + [cell["name"] for cell in config.get("cell", [])]
    assert "pulse_frontend" in cells
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(Path(f"spice/{cell}.spice").read_text() for cell in cells))
    header = tmp_path / "header.spice"
    header.write_text(f".include {KIT / 'continuous' / 'models_fet.spice'}\n")
    deck = tmp_path / "lane.sp"
    deck.write_text("transistor lane\n" + lane.includes(header, netlist) + "\n.end\n")
    faults, notes, devices = netcheck.check(deck, "rx_lane")
    assert faults == [] and notes == []
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"} <= devices
