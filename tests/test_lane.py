import numpy as np
import pytest

from gabrel import lane, model_bench, prbs, spice, stimulus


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


def word_waves(stream, words, rail=1.8, flip=(), sync_fall=0.1e-9):
    """A lane's outputs as its deserialisers make them. clk rises at 0.3 ns + k ns and clkb 0.5 ns later; clk edge k
    decides stream bit 2k and the clkb edge after it bit 2k + 1. The word registers load on clk edges 4m + 1 (clkb
    edges for odd) with the decisions of edges 4m - 4 to 4m - 1, and clk250 rises 0.2 ns after the load, for 2 ns."""
    times = np.arange(0, 4e-9 * words + 5e-9, 10e-12)
    bits = np.array(stream, dtype=np.uint8)
    for index in flip:
        bits[index] ^= 1
    phase = np.mod(times, 1e-9)
    waves = {"v(vdd_lane)": np.full_like(times, rail), "v(vss_die)": np.zeros_like(times),
             "v(xlane.clk)": np.where((phase >= 0.3e-9) & (phase < 0.8e-9), rail, 0.0),
             "v(div_sync)": np.where(times < sync_fall, rail, 0.0)}
    waves["v(xlane.clkb)"] = rail - waves["v(xlane.clk)"]
    word = np.floor((times - 1.4e-9) / 4e-9).astype(int)
    waves["v(clk250)"] = np.where((times >= 1.5e-9) & (np.mod(times - 1.5e-9, 4e-9) < 2e-9), rail, 0.0)
    for index in range(4):
        for name, bit in ((f"v(even{index})", 2 * index), (f"v(odd{index})", 2 * index + 1)):
            position = np.clip(8 * (word - 1) + bit, 0, bits.size - 1)
            waves[name] = np.where(word >= 1, rail * bits[position], 0.0)
    return times, waves


def test_compare_known_errors_and_offset():
    pattern = prbs.prbs(7, 254, 0x5A)
    stream = np.concatenate([pattern[5:], pattern[:5]])[:24 * 8]
    times, waves = word_waves(stream, 24)
    checked, errors, offset = lane.compare(pattern, times, waves)
    assert (checked, errors, offset) == (24 * 8, 0, 5)
    times, waves = word_waves(stream, 24, flip=(40, 41, 99))
    checked, errors, offset = lane.compare(pattern, times, waves)
    assert errors == 3
    assert offset == 5


def test_compare_even_bit_first():
    pattern = prbs.prbs(7, 254, 0x5A)
    stream = pattern[:24 * 8].copy()
    swapped = stream.reshape(-1, 2)[:, ::-1].reshape(-1)
    times, waves = word_waves(swapped, 24)
    _, errors, _ = lane.compare(pattern, times, waves)
    assert errors > 20


def test_compare_fails_without_clk250_or_its_clocks():
    pattern = prbs.prbs(7, 254, 0x5A)
    times, waves = word_waves(pattern[:24 * 8], 24)
    waves["v(clk250)"] = np.zeros_like(times)
    with pytest.raises(spice.SimulationError):
        lane.compare(pattern, times, waves)
    for name in ("v(xlane.clkb)", "v(div_sync)"):
        times, waves = word_waves(pattern[:24 * 8], 24)
        del waves[name]
        with pytest.raises(spice.SimulationError):
            lane.compare(pattern, times, waves)
    times, waves = word_waves(pattern[:24 * 8], 24)
    waves["v(div_sync)"] = np.zeros_like(times)
    with pytest.raises(spice.SimulationError):
        lane.compare(pattern, times, waves)


def test_compare_starts_after_the_sync():
    pattern = prbs.prbs(7, 254, 0x5A)
    stream = pattern[:24 * 8]
    times, waves = word_waves(stream, 24, sync_fall=8.25e-9, flip=(10,))
    captures, received, decided = lane.capture(times, waves)
    assert captures[0] == pytest.approx(15.5e-9, abs=10e-12)
    assert decided[:2] == pytest.approx([8.3e-9, 8.8e-9], abs=10e-12)
    assert decided[7] == pytest.approx(11.8e-9, abs=10e-12)
    assert list(received) == list(stream[16:])
    times, waves = word_waves(stream, 24, sync_fall=8.35e-9)
    captures, received, decided = lane.capture(times, waves)
    assert captures[0] == pytest.approx(19.5e-9, abs=10e-12)
    assert list(received) == list(stream[24:])


def test_decision_before_the_sync_is_not_compared():
    pattern = prbs.prbs(7, 254, 0x5A)
    times, waves = word_waves(pattern[:24 * 8], 24, sync_fall=6e-9, flip=(10,))
    checked, errors, _ = lane.compare(pattern, times, waves)
    assert (checked, errors) == (22 * 8, 0)
    times, waves = word_waves(pattern[:24 * 8], 24, sync_fall=6e-9, flip=(16,))
    assert lane.compare(pattern, times, waves)[1] == 1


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


def sampler_input(pattern, times, lead):
    """Data at the sampler input, each bit starting lead before the clock edge that decides it (clk at 0.3 ns + k ns,
    clkb 0.5 ns later), with 20 ps edges."""
    corners, levels = stimulus.nrz_pwl(pattern, 0.5e-9, 20e-12, -0.3, 0.3, start=0.3e-9 - lead)
    return np.interp(times, corners, levels)


def test_sampler_timing_of_a_known_eye():
    pattern = prbs.prbs(7, 254, 0x5A)
    stream = pattern[:24 * 8]
    times, waves = word_waves(stream, 24, sync_fall=6e-9)
    _, received, decided = lane.capture(times, waves)
    for lead, early in ((250e-12, 250e-12), (320e-12, 320e-12)):
        data = sampler_input(pattern, times, lead)
        waves["v(xlane.data_p)"], waves["v(xlane.data_n)"] = 0.9 + data / 2, 0.9 - data / 2
        found = lane.sampler_timing(times, waves, decided, received, 40e-12, 12e-9)
        assert found[0] == pytest.approx(early, abs=10e-12)
        assert found[1] == pytest.approx(500e-12 - early, abs=10e-12)
        assert found[2] == pytest.approx((300e-12 - early) % 500e-12, abs=10e-12)
    waves["v(xlane.data_p)"], waves["v(xlane.data_n)"] = waves["v(xlane.data_n)"], waves["v(xlane.data_p)"]
    with pytest.raises(spice.SimulationError):
        lane.sampler_timing(times, waves, decided, received, 40e-12, 12e-9)


def test_header_at_sets_the_one_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 100\n.param vdd=1.71\n")
    copy = lane.header_at(header, 0, tmp_path / "training")
    assert copy.read_text() == "* ss\n.option seed=1\n.temp 0\n.param vdd=1.71\n"
    assert header.read_text().count(".temp 100") == 1


@pytest.mark.parametrize("text", ["* ss\n.param vdd=1.71\n", ".temp 100\n.temp 27\n", ".tempx 100\n"])
def test_header_at_needs_exactly_one_temperature(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(spice.SimulationError):
        lane.header_at(header, 0, tmp_path)


def test_header_at_missing_header_fails(tmp_path):
    with pytest.raises(OSError):
        lane.header_at(tmp_path / "absent.spice", 0, tmp_path)
