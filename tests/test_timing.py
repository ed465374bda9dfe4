import numpy as np
import pytest

from gabrel import spice, timing

STEP = 1e-12
TIMES = np.arange(0, 12e-9, STEP)
RAIL = 1.8


def ramps(times, rises, falls, low, high, edge=40e-12):
    """A waveform between two levels with linear edges centred on the given rising and falling instants."""
    corners = sorted([(instant, +1) for instant in rises] + [(instant, -1) for instant in falls])
    values = np.full_like(times, low if corners[0][1] > 0 else high)
    for instant, sense in corners:
        share = np.clip((times - instant) / edge + 0.5, 0, 1)
        values = values + sense * (high - low) * share
    return values


def square_data(first=0.12e-9, unit=0.5e-9, swing=0.3):
    """Data toggling every unit interval, crossing zero at first + k unit."""
    instants = first + unit * np.arange(int((TIMES[-1] - first) / unit) + 1)
    return ramps(TIMES, instants[0::2], instants[1::2], -swing, swing)


def clock(first, period=1e-9, high=0.5e-9):
    rises = first + period * np.arange(int((TIMES[-1] - first) / period) + 1)
    return ramps(TIMES, rises, rises + high, 0.0, RAIL, edge=60e-12)


def edges_of(wave):
    edges = timing.clock_edges(TIMES, wave, np.zeros_like(TIMES), np.full_like(TIMES, RAIL))
    return edges[edges < 11e-9]


def test_early_and_late_of_a_square_wave():
    data_crossings = timing.crossings(TIMES, square_data())
    early, late = timing.margins(edges_of(clock(0.3e-9)), data_crossings)
    assert early == pytest.approx(np.full(early.size, 180e-12), abs=2e-12)
    assert late == pytest.approx(np.full(late.size, 320e-12), abs=2e-12)


def test_falling_clock_edge_gives_another_answer():
    data_crossings = timing.crossings(TIMES, square_data())
    early, late = timing.margins(edges_of(clock(0.3e-9, high=0.4e-9)), data_crossings)
    assert early.min() == pytest.approx(180e-12, abs=2e-12)
    early, late = timing.margins(edges_of(RAIL - clock(0.3e-9, high=0.4e-9)), data_crossings)
    assert early.min() == pytest.approx(80e-12, abs=2e-12)
    assert late.min() == pytest.approx(420e-12, abs=2e-12)


def test_clock_edge_at_the_local_mid_rail():
    wave = ramps(TIMES, [1e-9], [3e-9], 0.0, RAIL, edge=200e-12)
    assert edges_of(wave)[0] == pytest.approx(1e-9, abs=1e-12)
    shifted = timing.clock_edges(TIMES, wave, np.full_like(TIMES, 0.36), np.full_like(TIMES, RAIL))
    assert shifted[0] == pytest.approx(1e-9 + 0.1 * 200e-12, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_both_samplers_in_either_order(order):
    data_crossings = timing.crossings(TIMES, square_data())
    even = edges_of(clock(0.3e-9))
    odd = edges_of(clock(0.75e-9))
    early, late = timing.worst_margins([even, odd][::order], data_crossings)
    assert early == pytest.approx(130e-12, abs=2e-12)
    assert late == pytest.approx(320e-12, abs=2e-12)
    odd = edges_of(clock(0.9e-9))
    early, late = timing.worst_margins([even, odd][::order], data_crossings)
    assert early == pytest.approx(180e-12, abs=2e-12)
    assert late == pytest.approx(220e-12, abs=2e-12)


def test_centring_sign_and_margin():
    margin, centre = timing.centring(200e-12, 120e-12, 55e-12)
    assert margin == pytest.approx(65e-12)
    assert centre == pytest.approx(95e-12)
    margin, centre = timing.centring(60e-12, 250e-12, 55e-12)
    assert margin == pytest.approx(115e-12)
    assert centre == pytest.approx(-40e-12)


def test_codes_from_the_local_slope():
    codes = [0, 16, 32, 48, 63]
    delays = np.cumsum([700e-12] + [16 * 16e-12, 16 * 18e-12, 16 * 20e-12, 15 * 22e-12])
    assert timing.code_step(codes, delays, 24) == pytest.approx(18e-12)
    assert timing.code_step(codes, delays, 32) == pytest.approx(19e-12)
    assert timing.code_step(codes, delays, 0) == pytest.approx(16e-12)
    assert timing.code_step(codes, delays, 63) == pytest.approx(22e-12)
    assert timing.centre_distance(-72e-12, 18e-12) == pytest.approx(4.0)
    assert timing.centre_distance(36e-12, 18e-12) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        timing.centre_distance(70e-12, 0.0)


@pytest.mark.parametrize("codes, delays, code", [
    ([0, 16, 32], [700e-12, 700e-12, 900e-12], 8),
    ([0, 16, 32], [700e-12, 980e-12, 900e-12], 20),
    ([0, 16, 32], [700e-12, 980e-12, 1200e-12], 40),
    ([0, 16, 32], [700e-12, np.nan, 1200e-12], 8),
    ([0], [700e-12], 0),
])
def test_bad_delay_table_fails(codes, delays, code):
    with pytest.raises(ValueError):
        timing.code_step(codes, delays, code)


def test_circular_mean_and_difference_across_the_wrap():
    unit = 500e-12
    instants = np.array([0.49, 1.01, 1.49, 2.01, 2.49, 3.01]) * 1e-9
    mean = timing.circular_mean(instants)
    assert timing.circular_difference(mean, 0.0) == pytest.approx(0.0, abs=1e-15)
    assert timing.circular_mean(instants + 120e-12) == pytest.approx(120e-12, abs=1e-15)
    assert timing.circular_difference(490e-12, 10e-12, unit) == pytest.approx(20e-12)
    assert timing.circular_difference(10e-12, 490e-12, unit) == pytest.approx(20e-12)
    assert timing.circular_difference(100e-12, 350e-12, unit) == pytest.approx(250e-12)
    assert timing.circular_difference(300e-12, 100e-12, unit) == pytest.approx(200e-12)


def test_word_edges_follow_the_load_edge():
    clock_edges = 0.3e-9 + 1e-9 * np.arange(20)
    clockb_edges = clock_edges + 0.5e-9
    rises = clock_edges[[1, 5, 9, 13]] + 0.2e-9
    rows = timing.word_edges(rises, rises + 2e-9, clock_edges, clockb_edges)
    assert rows[0] is None
    assert rows[1][0] == pytest.approx(0.3e-9)
    assert rows[1][1] == pytest.approx(0.8e-9)
    assert rows[1][7] == pytest.approx(3.8e-9)
    assert rows[3][0::2] == pytest.approx(clock_edges[8:12])


def test_decisions_against_the_data_sign():
    data = square_data()
    instants = 0.4e-9 + 0.5e-9 * np.arange(8)
    received = (np.arange(8) % 2 == 0).astype(np.uint8)
    assert timing.disagreements(TIMES, data, instants, received) == 0
    assert timing.disagreements(TIMES, -data, instants, received) == 8


def test_missing_or_garbled_input_fails():
    data = square_data()
    data_crossings = timing.crossings(TIMES, data)
    with pytest.raises(spice.SimulationError):
        timing.worst_margins([edges_of(np.zeros_like(TIMES))], data_crossings)
    with pytest.raises(spice.SimulationError):
        timing.margins(edges_of(clock(0.3e-9)), [])
    with pytest.raises(spice.SimulationError):
        timing.margins([1.3e-9, 20e-9], data_crossings)
    broken = data.copy()
    broken[5000] = np.nan
    with pytest.raises(spice.SimulationError):
        timing.crossings(TIMES, broken)
    with pytest.raises(spice.SimulationError):
        timing.circular_mean(np.arange(10) * 50e-12)
    with pytest.raises(spice.SimulationError):
        timing.circular_mean([np.nan, 1e-9])
    with pytest.raises(spice.SimulationError):
        timing.centring(np.nan, 100e-12, 55e-12)
    for params in ({}, {"sampler_aperture_s": []}, {"sampler_aperture_s": [np.nan]},
                   {"sampler_aperture_s": [55e-12, 60e-12]}):
        with pytest.raises(ValueError):
            timing.decision_delay(params)
    assert timing.decision_delay({"sampler_aperture_s": [57e-12]}) == pytest.approx(57e-12)
