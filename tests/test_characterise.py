from pathlib import Path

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
    up, down = characterise.read_thresholds(times, held, level, events)
    assert up == pytest.approx(0.012, abs=0.2e-3)
    assert down == pytest.approx(-0.009, abs=0.2e-3)


def test_thresholds_of_a_latch_without_hysteresis_at_zero():
    _, events = characterise.threshold_ramp()
    times, held, level = latch_record(-0.003, -0.02, events)
    up, down = characterise.read_thresholds(times, held, level, events)
    assert up == pytest.approx(-0.003, abs=0.2e-3)
    assert down == pytest.approx(-0.02, abs=0.2e-3)


def hold_record(low_tau, high_tau, settled=0.0, hold=characterise.HOLD_UNITS * characterise.UNIT + 1e-9):
    """Latch output of 0.1 V under the kick that decays, from the input's return to zero and with time constant tau,
    towards settled times that; the low state with low_tau, the high state with high_tau (None holds)."""
    ramp, events = characterise.threshold_ramp(hold)
    times = np.arange(0, events["stop"], 0.05e-9)
    level = 2 * np.interp(times, *zip(*ramp))
    held = np.where(level >= 0, 0.1, -0.1)
    for name, state, tau in (("hold_low", -1, low_tau), ("hold_high", +1, high_tau)):
        first, last = events[name]
        start = first + 1e-9
        inside = (times > start) & (times <= last)
        if tau is not None:
            decay = settled + (1 - settled) * np.exp(-(times[inside] - start) / tau)
            held[inside] = state * 0.1 * decay
        else:
            held[inside] = state * 0.1
    return times, held, level, events


def test_hold_time_of_a_known_decay():
    # a quarter of the value 1 ns after the input's return, tau ln 4 after that
    times, held, level, events = hold_record(5e-9, None)
    lasted, window = characterise.read_hold(times, held, level, events)
    assert window == pytest.approx(80 * 500e-12)
    assert lasted == pytest.approx(1e-9 + 5e-9 * np.log(4), abs=0.1e-9)


def test_hold_time_is_the_shorter_state_in_either_order():
    times, held, level, events = hold_record(5e-9, 10e-9)
    first, _ = characterise.read_hold(times, held, level, events)
    times, held, level, events = hold_record(10e-9, 5e-9)
    second, _ = characterise.read_hold(times, held, level, events)
    assert first == pytest.approx(1e-9 + 5e-9 * np.log(4), abs=0.1e-9)
    assert second == pytest.approx(first, abs=0.05e-9)


def test_a_held_latch_lasts_the_window():
    times, held, level, events = hold_record(None, None)
    lasted, window = characterise.read_hold(times, held, level, events)
    assert lasted == window
    times, held, level, events = hold_record(5e-9, 5e-9, settled=0.4)
    lasted, window = characterise.read_hold(times, held, level, events)
    assert lasted == window


def test_a_decay_past_the_window_still_holds_and_one_inside_does_not():
    times, held, level, events = hold_record(30e-9, 30e-9)
    lasted, window = characterise.read_hold(times, held, level, events)
    assert lasted == window
    times, held, level, events = hold_record(25e-9, 25e-9)
    lasted, window = characterise.read_hold(times, held, level, events)
    assert lasted == pytest.approx(1e-9 + 25e-9 * np.log(4), abs=0.1e-9)


def test_hold_fails_on_a_short_record_or_a_missed_kick():
    times, held, level, events = hold_record(None, None, hold=30e-9)
    with pytest.raises(spice.SimulationError):
        characterise.read_hold(times, held, level, events)
    times, held, level, events = hold_record(None, None)
    with pytest.raises(spice.SimulationError):
        characterise.read_hold(times, -held, level, events)
    with pytest.raises(spice.SimulationError):
        characterise.read_hold(times, held, np.zeros_like(level), events)
    _, events = characterise.threshold_ramp()
    with pytest.raises(KeyError):
        characterise.read_hold(times, held, level, events)


def test_the_hold_leaves_the_ramps_as_they_were():
    short, events = characterise.threshold_ramp()
    long, long_events = characterise.threshold_ramp(41e-9)
    assert long[:len(short)] == short
    assert long_events["up"] == events["up"] and long_events["down"] == events["down"]
    assert long_events["hold_low"][0] > events["stop"]
    assert long_events["stop"] == pytest.approx(events["stop"] + 2 * 45e-9)


def test_dac_steps_sign_and_size():
    lsb, unit = characterise.dac_steps({64: 0.0, 71: -7 * 1.5e-3, 72: -12e-3})
    assert lsb == pytest.approx(1.5e-3)
    assert unit == pytest.approx(12e-3)
    with pytest.raises(spice.SimulationError):
        characterise.dac_steps({64: 0.0, 71: 7 * 1.5e-3, 72: 12e-3})


def test_slope_is_high_less_low_over_twice_the_step():
    assert characterise.slope(1.0, 1.6, 0.03) == pytest.approx(10.0)
    assert characterise.slope(1.6, 1.0, 0.03) == pytest.approx(-10.0)


def delay_record(limiter_slope):
    """Input at its threshold 100 ps after each step, latch zero 200 ps later, limiter zero 50 ps after the latch."""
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
        limiter[after] = np.clip(sign * (times[after] - cross - 250e-12) * limiter_slope, -0.4, 0.4)
    return times, level, latch, limiter, segments


def test_delays_from_known_edges():
    times, level, latch, limiter, segments = delay_record(4e9)
    results = characterise.read_delays(times, level, latch, limiter, segments)
    assert [result["direction"] for result in results] == [1, -1]
    for result, segment in zip(results, segments):
        assert result["flip"] - segment["step"] == pytest.approx(300e-12, abs=2e-12)
        assert result["limiter"] == pytest.approx(50e-12, abs=2e-12)
        assert result["path"] == pytest.approx(250e-12, abs=2e-12)
        assert result["swing"] == pytest.approx(0.4, abs=1e-3)
        assert result["edge"] == pytest.approx(0.48 / 4e9, abs=2e-12)


def test_slow_limiter_edge_that_starts_before_the_latch_crosses():
    """The limiter passes its 20 % level 50 ps before the input reaches its threshold, 250 ps before the latch zero."""
    times, level, latch, limiter, segments = delay_record(0.8e9)
    for result in characterise.read_delays(times, level, latch, limiter, segments):
        assert result["edge"] == pytest.approx(0.48 / 0.8e9, abs=2e-12)
        assert result["limiter"] == pytest.approx(50e-12, abs=2e-12)


def test_delays_fail_when_the_limiter_does_not_settle():
    times, level, latch, limiter, segments = delay_record(4e9)
    limiter = limiter + 0.1 * np.sin(2 * np.pi * times / 0.3e-9)
    with pytest.raises(characterise.NotSettled):
        characterise.read_delays(times, level, latch, limiter, segments)


def test_delay_steps_hold_for_the_given_time():
    for hold in characterise.DELAY_HOLDS:
        ramp, segments = characterise.delay_ramp((0.01, -0.01), [0.02, 0.04], hold)
        assert [segment["end"] - segment["step"] for segment in segments] == pytest.approx([hold] * 4)
        assert ramp[-1][0] == pytest.approx(segments[-1]["end"])
    assert characterise.DELAY_HOLDS[-1] > characterise.DELAY_HOLDS[0]


def test_a_slow_latch_is_measured_again_with_longer_steps(monkeypatch):
    holds = []

    def measure(paths, folder, volts, thresholds, hold):
        holds.append(hold)
        if hold < characterise.DELAY_HOLDS[-1]:
            raise characterise.NotSettled("slow")
        return "results", "steps"

    monkeypatch.setattr(characterise, "measure_delays", measure)
    assert characterise.settled_delays(None, None, 1.8, {}) == ("results", "steps")
    assert holds == list(characterise.DELAY_HOLDS)


def test_a_latch_fast_enough_is_measured_once(monkeypatch):
    holds = []
    monkeypatch.setattr(characterise, "measure_delays",
                        lambda paths, folder, volts, thresholds, hold: holds.append(hold) or ("results", "steps"))
    characterise.settled_delays(None, None, 1.8, {})
    assert holds == [characterise.DELAY_HOLDS[0]]


def test_a_latch_too_slow_for_the_longer_steps_fails(monkeypatch):
    def measure(paths, folder, volts, thresholds, hold):
        raise characterise.NotSettled("slow")

    monkeypatch.setattr(characterise, "measure_delays", measure)
    with pytest.raises(characterise.NotSettled):
        characterise.settled_delays(None, None, 1.8, {})


def test_pad_drive_scales_the_ramp():
    drive = np.array(characterise.pad_drive([(0.0, 0.0), (1e-9, 0.021)]))
    assert drive[:, 0] == pytest.approx([0.0, 1e-9])
    assert drive[:, 1] == pytest.approx([0.0, 0.021 / characterise.PAD_SHARE])
    assert characterise.PAD_SHARE < 1


def test_delays_fail_when_the_latch_starts_wrong():
    thresholds = (0.01, -0.01)
    _, segments = characterise.delay_ramp(thresholds, [0.02])
    times = np.arange(0, segments[-1]["end"], 1e-12)
    flat = np.full_like(times, 0.1)
    with pytest.raises(spice.SimulationError):
        characterise.read_delays(times, flat, flat, flat, segments)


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


def clock_record(delays, spacing, windows, period=1e-9, mixed=0):
    """Half-period pulses of clk and clkb, each rising edge placed by the delay of the window it falls in; after a
    code step the first few edges of a window move from the old delay to the new one in equal parts."""
    times = np.arange(0, windows[-1][3], 2e-12)
    clock = np.zeros_like(times)
    clockb = np.zeros_like(times)
    for number, ((code, _, start, end), delay) in enumerate(zip(windows, delays)):
        old = delays[number - 1] if number else delay
        for wave, shift in ((clock, delay), (clockb, delay + spacing)):
            edge, count = start + np.mod(shift - start, period), 0
            while edge < end:
                lag = (old - delay) * max(0.0, 1 - (count + 1) / (mixed + 1))
                wave[(times >= edge + lag) & (times < edge + lag + period / 2)] = 1.8
                edge, count = edge + period, count + 1
    return times, clock, clockb, np.full_like(times, 1.8)


def test_window_delays_and_spacing():
    windows = [(0, 0.0, 0.0, 6e-9), (16, 0.0, 6e-9, 12e-9), (32, 0.0, 12e-9, 18e-9)]
    delays = [0.62e-9, 0.9e-9, 0.17e-9]
    times, clock, clockb, rail = clock_record(delays, 0.49e-9, windows, mixed=2)
    found, spacings, settle = characterise.window_delays(times, clock, clockb, rail, windows)
    assert found == pytest.approx(delays, abs=3e-12)
    assert spacings == pytest.approx([0.49e-9] * 3, abs=3e-12)
    assert characterise.unwrap_delays(found) == pytest.approx([0.62e-9, 0.9e-9, 1.17e-9], abs=3e-12)
    assert settle == pytest.approx(2.9e-9, abs=3e-12)


def test_window_delays_fail_while_the_edges_still_move():
    windows = [(0, 0.0, 0.0, 6e-9), (16, 0.0, 6e-9, 9.5e-9)]
    times, clock, clockb, rail = clock_record([0.3e-9, 0.7e-9], 0.5e-9, windows, mixed=2)
    with pytest.raises(spice.SimulationError, match="settled"):
        characterise.window_delays(times, clock, clockb, rail, windows)


def test_window_delays_fail_without_a_clock():
    windows = [(0, 0.0, 0.0, 6e-9), (16, 0.0, 6e-9, 12e-9)]
    times, clock, clockb, rail = clock_record([0.3e-9, 0.5e-9], 0.5e-9, windows)
    clock[times > 6e-9] = 0.0
    with pytest.raises(spice.SimulationError):
        characterise.window_delays(times, clock, clockb, rail, windows)


def test_settled_edges_counted_back_from_the_last():
    phases = np.array([100, 40, 10, 2, 1, 0.5]) * 1e-12
    edges = np.arange(6) * 1e-9 + phases
    assert characterise.settled_edges(edges) == pytest.approx(edges[3:])
    assert characterise.settled_edges(edges[::-1] * 0 + edges[0]).size == 6
    assert characterise.settled_edges([]).size == 0


def test_clock_windows_end_on_the_ripple_code():
    windows = characterise.clock_windows()
    assert sorted(code for code, _, _, _ in windows[:-1]) == characterise.CLOCK_CODES
    assert windows[-2][0] == windows[-1][0] == characterise.RIPPLE_CODE
    assert windows[-1][1] > 0 and all(amplitude == 0 for _, amplitude, _, _ in windows[:-1])
    assert all(before[3] == after[2] for before, after in zip(windows, windows[1:]))


def clock_trapezoid(rise=100e-12, high=0.5e-9, period=1e-9, count=5, volts=1.8):
    """clk with linear edges of the given 0 to 100 % time, rising through mid-rail at each whole period."""
    times = np.arange(0, count * period, 1e-12)
    phase = np.mod(times, period)
    wave = np.clip((phase + rise / 2) / rise, 0, 1) * np.clip((high + rise / 2 - phase) / rise, 0, 1)
    wave[phase > period - rise / 2] = np.clip((phase[phase > period - rise / 2] - period + rise / 2) / rise, 0, 1)
    return times, volts * wave, np.full_like(times, volts)


def test_edge_shape_of_linear_edges():
    times, clock, rail = clock_trapezoid()
    shape = characterise.edge_shape(times, clock, rail, (32, 0.0, 0.0, 5e-9))
    levels = np.asarray(characterise.EDGE_LEVELS)
    assert shape["rising"] == pytest.approx((levels - 0.5) * 100e-12, abs=1.5e-12)
    assert shape["falling"] == pytest.approx(0.5e-9 - (levels - 0.5) * 100e-12, abs=1.5e-12)


def test_edge_shape_needs_a_falling_edge():
    times, clock, rail = clock_trapezoid()
    clock[times > 1.7e-9] = 1.8
    with pytest.raises(spice.SimulationError):
        characterise.edge_shape(times, clock, rail, (32, 0.0, 0.0, 5e-9))


def test_clock_replay_puts_mid_rail_on_each_edge():
    times, clock, rail = clock_trapezoid()
    shape = characterise.edge_shape(times, clock, rail, (32, 0.0, 0.0, 5e-9))
    edges = np.array([2e-9, 3e-9])
    points = characterise.clock_replay(edges, shape, 1.8, 4e-9)
    replay_times, values = np.array(points).T
    assert characterise.crossings(replay_times, values, 0.9, +1) == pytest.approx(edges, abs=1e-15)
    assert characterise.crossings(replay_times, values, 0.9, -1) == pytest.approx(edges + 0.5e-9, abs=1.5e-12)
    with pytest.raises(spice.SimulationError):
        characterise.clock_replay(np.array([2e-9, 2.3e-9]), shape, 1.8, 4e-9)


def sampled_record(offsets, aperture, volts=1.8, period=1e-9, first=2e-9, invert=False):
    """A sampler that takes the data's sign at its clock's mid-rail crossing plus the aperture and holds it to the
    next rising edge; data changes once a period, at each edge plus its offset."""
    times = np.arange(0, first + period * len(offsets), 1e-12)
    edges = first + period * np.arange(len(offsets))
    phase = np.mod(times - first, period)
    clock = np.where((phase < period / 2) & (times >= first), volts, 0.0)
    data = np.full_like(times, -0.3)
    for number, change in enumerate(edges + offsets):
        data[times >= change] = 0.3 if number % 2 == 0 else -0.3
    held = np.zeros_like(times)
    for edge in edges:
        held[times >= edge] = np.sign(np.interp(edge + aperture, times, data)) * volts
    if invert:
        held = -held
    return times, clock, held, np.zeros_like(times), data


def test_aperture_from_a_known_sampler():
    offsets = np.arange(-100e-12, 100e-12 + 1e-15, 8e-12)
    times, clock, q, qb, data = sampled_record(offsets, 37e-12)
    assert characterise.read_aperture(times, clock, q, qb, data, 1.8) == pytest.approx(37e-12, abs=4e-12)
    times, clock, q, qb, data = sampled_record(offsets, -21e-12)
    assert characterise.read_aperture(times, clock, q, qb, data, 1.8) == pytest.approx(-21e-12, abs=4e-12)


def test_aperture_fails_on_swapped_outputs_or_no_decision():
    offsets = np.arange(-100e-12, 100e-12 + 1e-15, 8e-12)
    times, clock, q, qb, data = sampled_record(offsets, 37e-12, invert=True)
    with pytest.raises(spice.SimulationError):
        characterise.read_aperture(times, clock, q, qb, data, 1.8)
    with pytest.raises(spice.SimulationError):
        characterise.read_aperture(times, clock, 0.1 * q, qb, data, 1.8)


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
    params.update(corner="tt", step_response=[0.0, 0.05, 0.02], clock_codes=[0, 63], clock_delay_s=[6e-10, 1.5e-9],
                  latch_hold=1, latch_hold_time_s=40e-9, latch_hold_window_s=40e-9)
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
    """Edges within the settling time carry a large step that the reading must skip."""
    window = (32, 0.03, 19e-9, 32e-9)
    times = np.arange(0, 32e-9, 1e-12)
    for slope, lag in ((-0.4e-9, 0.3), (0.25e-9, -0.2)):
        edges = 0.35e-9 + np.arange(21e-9, 32e-9, 1e-9)
        turn = 2 * np.pi * characterise.RIPPLE_FREQUENCY * (edges - window[2])
        edges = edges + slope * 0.03 * np.sin(turn - lag)
        early = 0.35e-9 + np.arange(0, 21e-9, 1e-9)
        early[-2:] += 60e-12
        clock = np.zeros_like(times)
        for edge in np.concatenate([early, edges]):
            clock[(times >= edge) & (times < edge + 0.5e-9)] = 1.8
        found = characterise.ripple_sensitivity(times, clock, np.full_like(times, 1.8), window, 0.35e-9, 1.5e-9)
        assert found == pytest.approx(slope, rel=0.05)


def test_ripple_sensitivity_needs_edges():
    times = np.arange(0, 32e-9, 1e-12)
    with pytest.raises(spice.SimulationError):
        characterise.ripple_sensitivity(times, np.zeros_like(times), np.full_like(times, 1.8), (32, 0.03, 20e-9, 32e-9),
                                        0.35e-9, 2e-9)


def test_transitions_of_a_known_pattern():
    boundaries, directions = characterise.transitions([0, 1, 1, 0, 1, 0, 0], 2, 7)
    assert boundaries == pytest.approx(np.array([3, 4, 5]) * characterise.UNIT)
    assert directions.tolist() == [-1, 1, -1]


PATTERN = np.array([0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 1, 1, 0, 1, 0, 0, 0])


def crossing_wave(pattern, latencies, unit=characterise.UNIT, step=1e-12, edge=40e-12):
    """A wave that crosses zero once for each transition, latencies after its boundary, with linear edges."""
    times = np.arange(0, (len(pattern) + 4) * unit, step)
    boundaries, directions = characterise.transitions(pattern, 1, len(pattern))
    wave = np.full_like(times, -0.2 if pattern[0] == 0 else 0.2)
    for boundary, direction, latency in zip(boundaries, directions, latencies):
        after = times >= boundary + latency - edge / 2
        wave[after] = direction * np.clip((times[after] - boundary - latency) / (edge / 2), -1, 1) * 0.2
    return times, wave, boundaries, directions


def test_crossings_matched_to_their_transitions():
    count = int(np.count_nonzero(np.diff(PATTERN)))
    latencies = 760e-12 + 40e-12 * np.sin(np.arange(count))
    times, wave, boundaries, directions = crossing_wave(PATTERN, latencies)
    found = characterise.match_crossings(boundaries[2:], directions[2:], times, wave)
    assert found - boundaries[2:] == pytest.approx(latencies[2:], abs=1e-12)


def test_crossings_fail_on_a_lost_pulse_an_extra_crossing_or_a_swapped_sign():
    count = int(np.count_nonzero(np.diff(PATTERN)))
    times, wave, boundaries, directions = crossing_wave(PATTERN, np.full(count, 760e-12))
    with pytest.raises(spice.SimulationError):
        characterise.match_crossings(boundaries[2:], directions[2:], times, -wave)
    lost = wave.copy()
    held = (times > boundaries[5] + 700e-12) & (times < boundaries[7] + 700e-12)
    lost[held] = wave[held][0]
    with pytest.raises(spice.SimulationError):
        characterise.match_crossings(boundaries[2:], directions[2:], times, lost)
    extra = wave.copy()
    extra[(times > boundaries[4] + 900e-12) & (times < boundaries[4] + 950e-12)] *= -1
    with pytest.raises(spice.SimulationError):
        characterise.match_crossings(boundaries[2:], directions[2:], times, extra)


def test_circular_mean_wraps():
    assert characterise.circular_mean([490e-12, 10e-12]) == pytest.approx(0.0, abs=1e-15) or \
        characterise.circular_mean([490e-12, 10e-12]) == pytest.approx(500e-12, abs=1e-15)
    assert characterise.circular_mean([1210e-12, 1230e-12, 720e-12]) == pytest.approx(220e-12, abs=1e-14)


def test_path_read_from_known_crossings(monkeypatch):
    monkeypatch.setattr(characterise, "PATH_LEAD", 8)
    count = int(np.count_nonzero(np.diff(PATTERN)))
    flips = 700e-12 + 30e-12 * np.cos(np.arange(count))
    times, latch, boundaries, directions = crossing_wave(PATTERN, flips)
    _, data, _, _ = crossing_wave(PATTERN, flips + 60e-12)
    found = characterise.read_path(times, latch, 1.3 + data / 2, 1.3 - data / 2, PATTERN)
    judged = boundaries >= 8 * characterise.UNIT
    assert found["latency"] == pytest.approx(flips[judged] + 60e-12, abs=1e-12)
    assert found["limiter_delay_s"] == pytest.approx(60e-12, abs=1e-12)
    assert found["common"] == pytest.approx(1.3, abs=1e-9)
    assert found["crossing"] == pytest.approx(characterise.circular_mean(boundaries[judged] + flips[judged] + 60e-12))
    assert len(found["flips"]) == np.count_nonzero(judged) + 1
    assert found["flips"][0][1] == directions[~judged][-1]
    with pytest.raises(spice.SimulationError):
        characterise.read_path(times, data, 1.3 + latch / 2, 1.3 - latch / 2, PATTERN)


def test_model_input_superposes_the_step_response():
    response = np.array([0.0, 0.02, 0.05, 0.03, 0.01, 0.0])
    dt = 100e-12
    pattern = [0, 0, 1, 1, 0]
    grid = np.arange(0, 2.5e-9, 25e-12)
    level = characterise.model_input(response, dt, pattern, grid)
    taps = np.arange(response.size) * dt
    expected = np.interp(grid - 1e-9, taps, response, left=0, right=0) - \
        np.interp(grid - 2e-9, taps, response, left=0, right=0)
    assert level == pytest.approx(expected, abs=1e-12)


def step_events(overdrives, thresholds=(0.02, -0.02), tau=400e-12, scale=0.015, delay=30e-12):
    """Steps to each overdrive over the up threshold, with the flip that the model latch makes of them."""
    times = np.arange(0, 4e-9, 1e-12)
    events = []
    for overdrive in overdrives:
        level = np.where(times >= 1e-9, thresholds[0] + overdrive, 0.0)
        flip = 1e-9 + tau * np.log(1 + scale / overdrive) + delay
        events += characterise.flip_events(times, level, [(flip, 1)], thresholds, 0.0)
    return events


def test_regeneration_of_a_step_has_the_closed_form_delay():
    events = step_events([0.04])
    peaks = characterise.regeneration_peaks(events, [300e-12])
    flips = characterise.model_flips(events, peaks[:, 0], np.array([0.02, 1.0]))
    assert flips[0, 0] - 1e-9 == pytest.approx(300e-12 * np.log(1.5), abs=1e-12)
    assert np.isnan(flips[0, 1])


def test_fit_recovers_a_known_latch():
    events = step_events([0.005, 0.01, 0.02, 0.04, 0.08, 0.16])
    fit = characterise.fit_regeneration(events)
    assert fit["latch_time_constant_s"] == pytest.approx(400e-12, rel=0.03)
    assert fit["latch_overdrive_scale_v"] == pytest.approx(0.015, rel=0.03)
    assert fit["latch_output_delay_s"] == pytest.approx(30e-12, abs=3e-12)
    assert np.abs(fit["residual"]).max() < 1.5e-12


def test_flip_before_its_threshold_or_no_flip_fails():
    times = np.arange(0, 3e-9, 1e-12)
    level = np.where(times >= 1e-9, 0.05, 0.0)
    with pytest.raises(spice.SimulationError):
        characterise.flip_events(times, level, [(0.9e-9, 1)], (0.02, -0.02), 0.0)
    with pytest.raises(spice.SimulationError):
        characterise.flip_events(times, level, [(1.2e-9, -1)], (0.02, -0.02), 0.0)
    with pytest.raises(spice.SimulationError):
        characterise.fit_regeneration([])


def test_centred_delay_balances_the_eye_edges():
    assert characterise.centred_delay(13e-12, 7e-12, -12e-12) == pytest.approx(15.5e-12)
    assert characterise.centred_delay(13e-12, -12e-12, 7e-12) == pytest.approx(15.5e-12)
    assert characterise.centred_delay(13e-12, 20e-12, 10e-12) == pytest.approx(0.0)


def test_path_and_aperture_fail_on_an_empty_record():
    times = np.arange(0, 20e-9, 1e-12)
    flat = np.full_like(times, 0.2)
    with pytest.raises(spice.SimulationError):
        characterise.read_path(times, flat, flat, -flat, PATTERN)
    with pytest.raises(spice.SimulationError):
        characterise.read_aperture(times, np.zeros_like(times), flat, -flat, flat, 1.8)
    with pytest.raises(spice.SimulationError):
        spice.read_table(Path("/nonexistent/path.txt"), 4)
