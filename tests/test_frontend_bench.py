import numpy as np
import pytest

from gabrel import frontend_bench as bench
from gabrel import prbs, spice
from test_eye_bits import UNIT, waveform

SCHEMATIC = """.subckt limiter_stage in_p in_n out_p out_n nbias vdd vss
xm1 out_p in_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt pulse_frontend pad_p pad_n vb_in_p vb_in_n out_p out_n vdd vss
xstage pad_p pad_n out_p out_n vb_in_p vdd vss limiter_stage
.ends
"""


def test_eye_of_a_known_waveform():
    pattern = prbs.prbs(7, 166, bench.PATTERN_SEED)
    times, values = waveform(pattern, amplitude=0.3, skew=50e-12, latency=1.7)
    found = bench.eye_figures(times, values, pattern, 12e-9)
    assert found["width"] == pytest.approx(0.8, abs=0.01)
    assert found["height"] == pytest.approx(0.6, rel=0.01)

    # bits 23 to 165 arrive whole after 12 ns, 1.7 UI behind the driver
    assert found["bits"] == 143


def test_weak_ones_or_weak_zeros_lower_the_height_alike():
    pattern = prbs.prbs(7, 166, bench.PATTERN_SEED)
    times, values = waveform(pattern, amplitude=0.3, latency=1.7, weak=0.5)
    ones = bench.eye_figures(times, values, pattern, 12e-9)
    zeros = bench.eye_figures(times, -values, 1 - pattern, 12e-9)
    assert ones["height"] == pytest.approx(0.45, rel=0.02)
    assert zeros["height"] == pytest.approx(ones["height"], rel=1e-6)


def test_inverted_waveform_prints_a_closed_eye():
    pattern = prbs.prbs(7, 166, bench.PATTERN_SEED)
    times, values = waveform(pattern, latency=1.7)
    found = bench.eye_figures(times, -values, pattern, 12e-9)
    assert found["width"] == 0.0
    assert found["height"] < 0


@pytest.mark.parametrize("count, settle", [(140, 12e-9), (166, 90e-9)])
def test_short_record_fails(count, settle):
    pattern = prbs.prbs(7, count, bench.PATTERN_SEED)
    times, values = waveform(pattern, latency=1.7)
    with pytest.raises(ValueError):
        bench.eye_figures(times, values, pattern, settle)


def test_record_with_nan_fails():
    pattern = prbs.prbs(7, 166, bench.PATTERN_SEED)
    times, values = waveform(pattern, latency=1.7)
    values[5000] = np.nan
    with pytest.raises(ValueError):
        bench.eye_figures(times, values, pattern, 12e-9)


def test_deck_ties_the_front_end_as_the_lane_does(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    pattern = prbs.prbs(7, 20, bench.PATTERN_SEED)
    deck = bench.frontend_deck(tmp_path / "header.spice", netlist, pattern, "eye.txt")
    lines = deck.splitlines()
    front = next(line for line in lines if line.startswith("xfront "))
    assert front.split()[1:5] == ["pad_p", "pad_n", "vb_in", "vb_in"]
    assert front.split()[-6:] == ["stage1_p", "stage1_n", "nbias", "vdd", "0", "pulse_frontend"]
    ties = [line.split()[2] for line in lines if line.startswith("roffset")]
    assert ties == ["high"] * 8 + ["low"] * 7 + ["low"] * 3
    assert "xstage2 stage1_p stage1_n data_p data_n nbias vdd 0 limiter_stage" in lines
    assert "iref vdd iref 20u" in lines

    # the netlist's own limiter_stage is kept, the other loads come from their schematics
    included = [line.split()[1] for line in lines if line.startswith(".include")]
    assert str(netlist) in included
    assert not any(path.endswith(("pulse_frontend.spice", "limiter_stage.spice")) for path in included)
    assert all(any(path.endswith(f"spice/{cell}.spice") for path in included) for cell in ("bias", "term", "strongarm"))
    assert "set num_threads=1" in lines
    assert any(line.startswith("tran ") and line.split()[2] == f"{20 * UNIT:.4e}" for line in lines)


def signoff_folder(monkeypatch, tmp_path, table=None):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(deck, folder, name):
        if table is not None:
            (folder / "eye.txt").write_text(table)
        return folder / f"{name}.log"

    monkeypatch.setattr(spice, "run", run)


def test_missing_waveform_exits_non_zero(monkeypatch, tmp_path):
    signoff_folder(monkeypatch, tmp_path)
    assert bench.main([]) == 1


def test_garbled_waveform_exits_non_zero(monkeypatch, tmp_path):
    signoff_folder(monkeypatch, tmp_path, "0 1.2 1.1\n5e-12 garbled 1.1\n")
    assert bench.main([]) == 1


def test_known_waveform_prints_its_figures(monkeypatch, tmp_path, capsys):
    pattern = prbs.prbs(7, 166, bench.PATTERN_SEED)
    times, values = waveform(pattern, amplitude=0.3, skew=50e-12, latency=1.7, step=5e-12)
    rows = "\n".join(f"{time:.6e} {1.3 + value / 2:.6e} {1.3 - value / 2:.6e}" for time, value in zip(times, values))
    signoff_folder(monkeypatch, tmp_path, rows + "\n")
    assert bench.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["eye_width_ui"]) == pytest.approx(0.8, abs=0.01)
    assert float(printed["eye_height_mvppd"]) == pytest.approx(600, rel=0.01)
    assert int(printed["bits_measured"]) >= 127
