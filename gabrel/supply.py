import numpy as np


def ripple(times, rail, start):
    """Peak-to-peak of the supply after the start time."""
    window = np.asarray(times) >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("no supply samples after the start time")
    values = np.asarray(rail)[window]
    return float(values.max() - values.min())


def energy_per_bit(times, rail, current, start, unit):
    """Supply energy drawn after the start time, per bit period."""
    times = np.asarray(times, dtype=float)
    window = times >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("no supply samples after the start time")
    power = np.asarray(rail)[window] * np.asarray(current)[window]
    span = times[window][-1] - times[window][0]
    if span < unit:
        raise ValueError("the window is shorter than one bit")
    energy = float(np.trapezoid(power, times[window]) / (span / unit))
    if not energy > 0:
        raise ValueError(f"supply energy {energy:.4g} J a bit is not positive: the meter's current is reversed or absent")
    return energy


def neighbour_current(seed, stop, base=6e-3, peak=36e-3, period=1e-9, width=0.3e-9, burst=2):
    """Switching current of the neighbouring lanes: a pulse each 1 GHz cycle with seeded random heights, in bursts
    of two cycles on and two nearly off, which is near the feed's resonance with the decap (about 250 MHz)."""
    generator = np.random.default_rng(seed)
    points = [(0.0, base)]
    start, cycle = period, 0
    while start + period <= stop:
        weight = 1.0 if (cycle // burst) % 2 == 0 else 0.25
        height = base + peak * generator.uniform(0.2, 1.0) * weight
        points += [(start, base), (start + width / 3, height), (start + width, base)]
        start += period
        cycle += 1
    points.append((stop, base))
    return points
