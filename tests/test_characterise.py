import numpy as np
import pytest

from gabrel import characterise, spice


def exponential_step(times, start, tau, amplitude):
    return np.where(times > start, amplitude * (1 - np.exp(-(times - start) / tau)), 0.0)


def latch_record(up, down, events, lag=0.0):
    """A latch that switches when its input passes a threshold, lag seconds later, over the bench's own ramp."""
    ramp, _ = characterise.threshold_ramp()
    times = np.arange(0, events["stop"], 0.05e-9)
    level = 2 * np.interp(times, *zip(*ramp))
    held = np.empty_like(times)
    state = -1.0
    pending = None
    for index, (time, value) in enumerate(zip(times, level)):
        if state < 0 and value > up and pending is None:
            pending = (time + lag, 1.0)
        if state > 0 and value < down and pending is None:
            pending = (time + lag, -1.0)
        if pending and time >= pending[0]:
            state, pending = pending[1], None
        held[index] = 0.2 * state
    return times, held, level


def test_thresholds_read_from_both_ramps():
    _, events = characterise.threshold_ramp()
    times, held, level = latch_record(0.012, -0.009, events)
    up, down, hold = characterise.read_thresholds(times, held, level, events)
    assert up == pytest.approx(0.012, abs=0.2e-3)
    assert down == pytest.approx(-0.009, abs=0.2e-3)
    assert hold == 1


def test_thresholds_without_hold():
    _, events = characterise.threshold_ramp()
    times, held, level = latch_record(-0.003, -0.02, events)
    up, down, hold = characterise.read_thresholds(times, held, level, events)
    assert up == pytest.approx(-0.003, abs=0.2e-3)
    assert hold == 0


def test_thresholds_fail_when_the_latch_never_switches():
    _, events = characterise.threshold_ramp()
    times, held, level = latch_record(0.5, -0.5, events)
    with pytest.raises(spice.SimulationError):
        characterise.read_thresholds(times, held, level, events)


def test_dac_steps_sign_and_size():
    lsb, unit = characterise.dac_steps({64: 0.0, 71: -7 * 1.5e-3, 72: -12e-3})
    assert lsb == pytest.approx(1.5e-3)
    assert unit == pytest.approx(12e-3)
    with pytest.raises(spice.SimulationError):
        characterise.dac_steps({64: 0.0, 71: 7 * 1.5e-3, 72: 12e-3})


def test_slope_is_high_less_low_over_twice_the_step():
    assert characterise.slope(1.0, 1.6, 0.03) == pytest.approx(10.0)
    assert characterise.slope(1.6, 1.0, 0.03) == pytest.approx(-10.0)


def test_delays_from_known_edges():
    """Input reaches the threshold at 100 ps after each step, latch 200 ps later, limiter 50 ps after the latch."""
    thresholds = (0.01, -0.01)
    ramp, segments = characterise.delay_ramp(thresholds, [0.02])
    times = np.arange(0, segments[-1]["end"], 1e-12)
    level = np.zeros_like(times)
    latch = np.full_like(times, -0.1)
    limiter = np.full_like(times, -0.4)
    for segment in segments:
        sign = segment["direction"]
        cross = segment["step"] + 100e-12
        after = times >= segment["step"]
        level[after] = segment["threshold"] + sign * 0.02 * (times[after] - cross) / 100e-12
        latch[after] = np.clip(sign * (times[after] - cross - 200e-12) * 1e9, -0.1, 0.1)
        limiter[after] = np.clip(sign * (times[after] - cross - 250e-12) * 4e9, -0.4, 0.4)
    results = characterise.read_delays(times, level, latch, limiter, segments)
    assert [result["direction"] for result in results] == [1, -1]
    for result in results:
        assert result["latch"] == pytest.approx(200e-12, abs=2e-12)
        assert result["limiter"] == pytest.approx(50e-12, abs=2e-12)
        assert result["swing"] == pytest.approx(0.4, abs=1e-3)
        assert result["edge"] == pytest.approx(0.48 / 4e9, abs=2e-12)
    assert characterise.delay_table(results, [0.02]) == pytest.approx([200e-12], abs=2e-12)


def test_delays_fail_when_the_latch_starts_wrong():
    thresholds = (0.01, -0.01)
    _, segments = characterise.delay_ramp(thresholds, [0.02])
    times = np.arange(0, segments[-1]["end"], 1e-12)
    flat = np.full_like(times, 0.1)
    with pytest.raises(spice.SimulationError):
        characterise.read_delays(times, flat, flat, flat, segments)


def test_delay_table_needs_both_edges():
    results = [{"overdrive": 0.01, "latch": 1e-10}, {"overdrive": 0.01, "latch": 3e-10}, {"overdrive": 0.02, "latch": 1e-10}]
    assert characterise.delay_table(results, [0.01]) == pytest.approx([2e-10])
    with pytest.raises(spice.SimulationError):
        characterise.delay_table(results, [0.01, 0.02])


def test_step_response_of_a_known_pulse():
    times = np.arange(0, 20e-9, 1e-12)
    rise, fall = 6e-9, 11e-9
    shape = lambda start: np.where(times > start + 0.6e-9, np.exp(-(times - start - 0.6e-9) / 0.17e-9), 0.0)
    level = 0.003 + 0.09 * shape(rise) - 0.09 * shape(fall)
    response = characterise.step_response(times, level, rise, fall)
    grid = np.arange(response.size) * characterise.STEP_DT
    assert response.max() == pytest.approx(0.09, rel=0.04)
    assert grid[np.argmax(response)] == pytest.approx(0.6e-9, abs=10e-12)
    assert np.interp(0.77e-9, grid, response) == pytest.approx(0.09 / np.e, rel=0.03)


def test_step_response_fails_on_a_negative_or_short_record():
    times = np.arange(0, 20e-9, 1e-12)
    level = -0.09 * np.where(times > 6.6e-9, np.exp(-(times - 6.6e-9) / 0.17e-9), 0.0)
    with pytest.raises(spice.SimulationError):
        characterise.step_response(times, level, 6e-9, 11e-9)
    with pytest.raises(spice.SimulationError):
        characterise.step_response(times[times < 12e-9], -level, 6e-9, 11e-9)


def clock_record(delays, spacing, windows, period=1e-9):
    """Half-period pulses of clk and clkb, each rising edge placed by the delay of the window it falls in."""
    times = np.arange(0, windows[-1][3], 2e-12)
    clock = np.zeros_like(times)
    clockb = np.zeros_like(times)
    for (code, _, start, end), delay in zip(windows, delays):
        for wave, shift in ((clock, delay), (clockb, delay + spacing)):
            edge = start + np.mod(shift - start, period)
            while edge < end:
                wave[(times >= edge) & (times < edge + period / 2)] = 1.8
                edge += period
    return times, clock, clockb, np.full_like(times, 1.8)


def test_window_delays_and_spacing():
    windows = [(0, 0.0, 0.0, 6e-9), (16, 0.0, 6e-9, 9e-9), (32, 0.0, 9e-9, 12e-9)]
    delays = [0.62e-9, 0.9e-9, 0.17e-9]
    times, clock, clockb, rail = clock_record(delays, 0.49e-9, windows)
    found, spacings = characterise.window_delays(times, clock, clockb, rail, windows)
    assert found == pytest.approx(delays, abs=3e-12)
    assert spacings == pytest.approx([0.49e-9] * 3, abs=3e-12)
    assert characterise.unwrap_delays(found) == pytest.approx([0.62e-9, 0.9e-9, 1.17e-9], abs=3e-12)


def test_window_delays_fail_without_a_clock():
    windows = [(0, 0.0, 0.0, 6e-9), (16, 0.0, 6e-9, 9e-9)]
    times, clock, clockb, rail = clock_record([0.3e-9, 0.5e-9], 0.5e-9, windows)
    clock[times > 6e-9] = 0.0
    with pytest.raises(spice.SimulationError):
        characterise.window_delays(times, clock, clockb, rail, windows)


def test_aperture_split_both_orders():
    offsets = np.arange(-40e-12, 41e-12, 8e-12)
    assert characterise.aperture_split(offsets, offsets < 20e-12) == pytest.approx(20e-12, abs=4e-12)
    assert characterise.aperture_split(offsets[::-1], (offsets < -20e-12)[::-1]) == pytest.approx(-20e-12, abs=4e-12)
    with pytest.raises(spice.SimulationError):
        characterise.aperture_split(offsets, offsets < 100e-12)
    with pytest.raises(spice.SimulationError):
        characterise.aperture_split(offsets, offsets > 0)


def test_unit_sources_follow_the_codes():
    windows = [(0, 0.0, 0.0, 6e-9), (16, 0.0, 6e-9, 9e-9), (63, 0.0, 9e-9, 12e-9), (32, 0.03, 12e-9, 16e-9)]
    lines, phase = characterise.unit_sources(windows, 1.8)
    assert len(phase) == 63
    assert len(set(phase[:16])) == 1 and len(set(phase[16:32])) == 1 and len(set(phase[32:])) == 1
    assert len(set(phase)) == 3
    assert len(lines) == 6


def params_example():
    params = {key: 1e-3 for key in characterise.KEYS}
    params.update(corner="tt", step_response=[0.0, 0.05, 0.02], latch_overdrive_v=[0.01, 0.02],
                  latch_delay_s=[2e-10, 1e-10], clock_codes=[0, 63], clock_delay_s=[6e-10, 1.5e-9], latch_hold=1)
    return params


def test_params_round_trip(tmp_path):
    path = tmp_path / "model.params"
    characterise.write_params(path, params_example(), "generated by a test")
    assert path.read_text().splitlines()[0] == "# generated by a test"
    read = characterise.read_params(path)
    assert read["corner"] == "tt"
    assert read["step_response"] == pytest.approx([0.0, 0.05, 0.02])
    assert read["latch_hold"] == [1.0]


def test_params_refuse_a_missing_or_garbled_key(tmp_path):
    params = params_example()
    del params["clkb_spacing_s"]
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "a.params", params, "test")
    params = params_example()
    params["latch_up_v"] = float("nan")
    with pytest.raises(ValueError):
        characterise.write_params(tmp_path / "b.params", params, "test")
    path = tmp_path / "c.params"
    characterise.write_params(path, params_example(), "test")
    text = path.read_text()
    path.write_text(text.replace("clkb_spacing_s 1.000000e-03", "clkb_spacing_s 1e-3x"))
    with pytest.raises(ValueError):
        characterise.read_params(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("sampler_aperture_s")))
    with pytest.raises(ValueError):
        characterise.read_params(path)


def test_offset_levels_offset_binary():
    assert characterise.offset_levels(64) == [True] * 8 + [False] * 7 + [False] * 3
    assert characterise.offset_levels(71) == [True] * 8 + [False] * 7 + [True] * 3
    assert characterise.offset_levels(13) == [True] + [False] * 14 + [True, False, True]


def test_ripple_sensitivity_of_known_edges():
    window = (32, 0.03, 19e-9, 32e-9)
    times = np.arange(0, 32e-9, 1e-12)
    for slope, lag in ((-0.4e-9, 0.3), (0.25e-9, -0.2)):
        edges = 0.35e-9 + np.arange(21e-9, 32e-9, 1e-9)
        turn = 2 * np.pi * characterise.RIPPLE_FREQUENCY * (edges - window[2])
        edges = edges + slope * 0.03 * np.sin(turn - lag)
        clock = np.zeros_like(times)
        for edge in np.concatenate([0.35e-9 + np.arange(0, 21e-9, 1e-9), edges]):
            clock[(times >= edge) & (times < edge + 0.5e-9)] = 1.8
        found = characterise.ripple_sensitivity(times, clock, np.full_like(times, 1.8), window, 0.35e-9)
        assert found == pytest.approx(slope, rel=0.05)


def test_ripple_sensitivity_needs_edges():
    times = np.arange(0, 32e-9, 1e-12)
    with pytest.raises(spice.SimulationError):
        characterise.ripple_sensitivity(times, np.zeros_like(times), np.full_like(times, 1.8), (32, 0.03, 20e-9, 32e-9),
                                        0.35e-9)
