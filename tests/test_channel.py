import math
import re
import subprocess
import sys
from collections import defaultdict

import numpy as np
import pytest

from gabrel import channel


def sections(text):
    """Total inductance and capacitance of every section of each side, from the netlist."""
    inductance = defaultdict(float)
    capacitance = defaultdict(float)
    for line in text.splitlines():
        match = re.match(r"([lc])([pn]\d+)(_\w+)?\s+\S+\s+\S+\s+(\S+)$", line)
        if match:
            kind, section, _, value = match.groups()
            (inductance if kind == "l" else capacitance)[section] += float(value)
    return inductance, capacitance


def test_generated_file_is_current(tmp_path):
    output = tmp_path / "channel.spice"
    subprocess.run([sys.executable, "-m", "gabrel.channel", "--output", str(output)], check=True, cwd=channel.ROOT)
    assert output.read_text() == channel.OUTPUT.read_text()


def test_first_line_names_the_generator():
    first = channel.OUTPUT.read_text().splitlines()[0]
    assert first.startswith("*") and "generated" in first and channel.COMMAND in first


def test_ports():
    assert ".subckt channel in_p in_n out_p out_n ref" in channel.OUTPUT.read_text().splitlines()


def test_every_section_within_six_picoseconds():
    inductance, capacitance = sections(channel.OUTPUT.read_text())
    assert inductance.keys() == capacitance.keys()
    count = len(inductance) // 2
    assert count > 50
    delays = [math.sqrt(inductance[name] * capacitance[name]) for name in inductance]
    assert max(delays) <= 6e-12
    # one section fewer would break the rule
    total = sum(delays) / 2
    assert total / (count - 1) > 6e-12


def test_no_transmission_line_elements():
    for line in channel.OUTPUT.read_text().splitlines():
        if not line.startswith(("*", ".")):
            assert line[0] in "rlc", line
        assert "ltra" not in line.lower() and "txl" not in line.lower() and "cpl" not in line.lower()


def test_ladder_s21_known_answers():
    # series resistor between 50 ohm ports
    assert channel.ladder_s21([25.0], [0.0], 1)[0] == pytest.approx(100 / 125)
    # shunt 50 ohm: the load sees 25 ohm
    assert channel.ladder_s21([0.0], [1 / 50], 1)[0] == pytest.approx(2 / 3)
    # two identical series resistors in cascade
    assert channel.ladder_s21([10.0], [0.0], 2)[0] == pytest.approx(100 / 120)


def test_generated_loss_is_four_db():
    line = channel.build()
    assert channel.loss_db(line) == pytest.approx(4.0, abs=0.01)
    series, shunt = channel.section_impedances(line, np.array([1e7, 1e8, 1e9, 1e10]))
    gain = np.abs(channel.ladder_s21(series, shunt, line["sections"]))
    assert np.all(np.diff(gain) < 0)


def test_ngspice_agrees_with_the_generator(tmp_path):
    from gabrel import plot_channel

    frequency, sdd21 = plot_channel.simulate(channel.OUTPUT, tmp_path)
    gain = 20 * np.log10(np.abs(sdd21))
    assert np.interp(1e9, frequency, gain) == pytest.approx(-4.0, abs=0.02)
    line = channel.build()
    series, shunt = channel.section_impedances(line, frequency)
    expected = 20 * np.log10(np.abs(channel.ladder_s21(series, shunt, line["sections"])))
    assert np.max(np.abs(gain - expected)) < 0.02


def test_plot_is_small(tmp_path, monkeypatch):
    from gabrel import plot_channel

    output = tmp_path / "channel_loss.png"
    monkeypatch.setattr("sys.argv", ["plot_channel", "--output", str(output)])
    assert plot_channel.main() == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 60000
