import numpy as np
import pytest

from gabrel import supply


def test_ripple_of_a_sine_after_start():
    times = np.linspace(0, 100e-9, 20001)
    rail = 1.8 + 0.03 * np.sin(2 * np.pi * 250e6 * times)
    rail[times < 10e-9] = 1.5
    assert supply.ripple(times, rail, 10e-9) == pytest.approx(0.06, rel=1e-3)
    assert supply.ripple(times, rail, 0.0) == pytest.approx(0.33, rel=1e-3)


def test_energy_per_bit_of_a_steady_load():
    times = np.linspace(0, 100e-9, 1001)
    rail = np.full(times.shape, 1.8)
    current = np.full(times.shape, 10e-3)
    current[times < 20e-9] = 1.0
    energy = supply.energy_per_bit(times, rail, current, 20e-9, 500e-12)
    assert energy == pytest.approx(1.8 * 10e-3 * 500e-12, rel=1e-6)


def test_energy_counts_unequal_halves_in_either_order():
    times = np.linspace(0, 10e-9, 1001)
    rail = np.full(times.shape, 1.8)
    low_first = np.where(times < 5e-9, 5e-3, 15e-3)
    high_first = low_first[::-1]
    for current in (low_first, high_first):
        assert supply.energy_per_bit(times, rail, current, 0.0, 500e-12) == pytest.approx(1.8 * 10e-3 * 500e-12, rel=0.01)


def test_reversed_or_dead_meter_fails():
    times = np.linspace(0, 10e-9, 1001)
    rail = np.full(times.shape, 1.8)
    current = np.full(times.shape, 10e-3)
    assert supply.energy_per_bit(times, rail, current, 0.0, 500e-12) == pytest.approx(9e-12, rel=1e-6)
    with pytest.raises(ValueError):
        supply.energy_per_bit(times, rail, -current, 0.0, 500e-12)
    with pytest.raises(ValueError):
        supply.energy_per_bit(times, rail, 0 * current, 0.0, 500e-12)


def test_empty_windows_fail():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        supply.ripple(times, times, 2e-9)
    with pytest.raises(ValueError):
        supply.energy_per_bit(times, times, times, 0.9e-9, 500e-12)


def test_neighbour_current_is_seeded():
    first = supply.neighbour_current(3, 20e-9)
    assert first == supply.neighbour_current(3, 20e-9)
    assert first != supply.neighbour_current(4, 20e-9)
    assert max(value for _, value in first) <= 6e-3 + 36e-3
