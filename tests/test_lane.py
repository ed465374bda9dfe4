import numpy as np
import pytest

from gabrel import lane, model_bench, prbs, spice


def test_code_nets_offset_binary():
    offset, phase = lane.code_nets(64, 5)
    assert offset[:15] == ["high"] * 8 + ["low"] * 7
    assert offset[15:] == ["low"] * 3
    assert phase == ["high"] * 5 + ["low"] * 58
    offset, phase = lane.code_nets(13, 0)
    assert offset[:15] == ["high"] + ["low"] * 14
    assert offset[15:] == ["high", "low", "high"]
    assert phase == ["low"] * 63
    assert lane.code_nets(0, 63)[1] == ["high"] * 63


def test_lane_instance_takes_the_codes():
    lines = "\n".join(lane.lane_instance(71, lane.code_nets(71, 9)[1], 6e-9))
    assert "+ high high high high high high high high low low low low low low low high high high" in lines
    assert "+ " + " ".join(["high"] * 9 + ["low"] * 54) in lines


def word_waves(stream, words, rail=1.8, flip=()):
    """Word outputs that change 1 ns into each 4 ns clk250 cycle, clk250 falling 3 ns into it."""
    times = np.arange(0, 4e-9 * words, 10e-12)
    cycle = np.floor((times - 1e-9) / 4e-9).astype(int).clip(0, words - 1)
    waves = {"v(vdd_lane)": np.full_like(times, rail), "v(vss_die)": np.zeros_like(times)}
    waves["v(clk250)"] = np.where(np.mod(times, 4e-9) < 3e-9, rail, 0.0)
    bits = np.array(stream, dtype=np.uint8)
    for index in flip:
        bits[index] ^= 1
    for index in range(4):
        waves[f"v(even{index})"] = rail * bits[8 * cycle + 2 * index]
        waves[f"v(odd{index})"] = rail * bits[8 * cycle + 2 * index + 1]
    return times, waves


def test_compare_known_errors_and_offset():
    pattern = prbs.prbs(7, 254, 0x5A)
    stream = np.concatenate([pattern[5:], pattern[:5]])[:24 * 8]
    times, waves = word_waves(stream, 24)
    checked, errors, offset = lane.compare(pattern, times, waves, 2e-9)
    assert (checked, errors, offset) == (24 * 8, 0, 5)
    times, waves = word_waves(stream, 24, flip=(40, 41, 99))
    checked, errors, offset = lane.compare(pattern, times, waves, 2e-9)
    assert errors == 3
    assert offset == 5


def test_compare_even_bit_first():
    pattern = prbs.prbs(7, 254, 0x5A)
    stream = pattern[:24 * 8].copy()
    swapped = stream.reshape(-1, 2)[:, ::-1].reshape(-1)
    times, waves = word_waves(swapped, 24)
    _, errors, _ = lane.compare(pattern, times, waves, 2e-9)
    assert errors > 20


def test_compare_fails_without_clk250():
    pattern = prbs.prbs(7, 254, 0x5A)
    times, waves = word_waves(pattern[:24 * 8], 24)
    waves["v(clk250)"] = np.zeros_like(times)
    with pytest.raises(spice.SimulationError):
        lane.compare(pattern, times, waves, 2e-9)


def test_agreement_both_orders():
    assert lane.agreement(600.0, 500.0, "eye height") == pytest.approx(20.0)
    assert lane.agreement(400.0, 500.0, "eye height") == pytest.approx(20.0)
    assert lane.agreement(0.8, 0.4, "eye width") == pytest.approx(100.0)
    assert lane.agreement(0.4, 0.8, "eye width") == pytest.approx(50.0)


def test_agreement_fails_on_a_closed_or_negative_eye():
    with pytest.raises(spice.SimulationError):
        lane.agreement(500.0, 0.0, "eye height")
    with pytest.raises(spice.SimulationError):
        lane.agreement(500.0, -20.0, "eye height")
    with pytest.raises(model_bench.ModelError):
        lane.agreement(-1.0, 500.0, "eye height")


def test_ripple_frequency_of_a_known_tone():
    times = np.arange(0, 80e-9, 5e-12)
    rail = 1.8 + 0.03 * np.sin(2 * np.pi * 250e6 * times) + 0.01 * np.sin(2 * np.pi * 1e9 * times)
    assert lane.ripple_frequency(times, rail, 12e-9) == pytest.approx(250e6, rel=0.03)
    rail = 1.8 + 0.01 * np.sin(2 * np.pi * 250e6 * times) + 0.03 * np.sin(2 * np.pi * 1e9 * times)
    assert lane.ripple_frequency(times, rail, 12e-9) == pytest.approx(1e9, rel=0.03)
    with pytest.raises(ValueError):
        lane.ripple_frequency(times, rail, 75e-9)
