import math

import numpy as np

from . import spice
from .characterise import UNIT

# The word register loads on the clock edge that raises count0 (and clk250) and takes the shift register, which then
# holds the decisions of the 5th to 2nd edges before it. The sampler's latch settles after the edge that decides, so
# the first flop takes each decision one edge later.
FIRST_BIT_EDGE = 5
LAST_BIT_EDGE = 2


def finite(what, *arrays):
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"{what} is empty or holds a value that is not finite")


def crossings(times, values, direction=0):
    """Instants at which the waveform crosses zero, interpolated: rising (+1), falling (-1) or both (0)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2 or np.any(np.diff(times) < 0):
        raise spice.SimulationError("a waveform needs at least two points in time order, one value each")
    finite("a waveform", times, values)
    above = values > 0
    index = np.flatnonzero(above[:-1] != above[1:])
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    share = values[index] / (values[index] - values[index + 1])
    return times[index] + share * (times[index + 1] - times[index])


def clock_edges(times, clock, ground, rail):
    """Rising edges of a sampler clock at mid-rail, halfway between the local rails at each instant."""
    middle = (np.asarray(ground, dtype=float) + np.asarray(rail, dtype=float)) / 2
    return crossings(times, np.asarray(clock, dtype=float) - middle, +1)


def word_edges(word_rises, captures, clock, clockb):
    """The clock and clkb edges whose decisions make up the word captured at each clk250 falling edge.

    Returns one row of eight instants a capture, in the order of the received bits (even bit first), or None where
    the record does not reach back to them.
    """
    word_rises, captures = np.asarray(word_rises, dtype=float), np.asarray(captures, dtype=float)
    clock, clockb = np.asarray(clock, dtype=float), np.asarray(clockb, dtype=float)
    rows = []
    for capture in captures:
        rise = word_rises[word_rises < capture]
        if rise.size == 0:
            rows.append(None)
            continue
        load = np.searchsorted(clock, rise[-1]) - 1
        if load < 0:
            rows.append(None)
            continue
        loadb = np.searchsorted(clockb, clock[load], side="right")
        if load < FIRST_BIT_EDGE or loadb < FIRST_BIT_EDGE or loadb >= clockb.size:
            rows.append(None)
            continue
        row = np.empty(8)
        row[0::2] = clock[load - FIRST_BIT_EDGE:load - LAST_BIT_EDGE + 1]
        row[1::2] = clockb[loadb - FIRST_BIT_EDGE:loadb - LAST_BIT_EDGE + 1]
        rows.append(row)
    return rows


def margins(edges, data_crossings):
    """For each clock edge, the time since the last data crossing before it and the time to the first after it."""
    edges = np.asarray(edges, dtype=float)
    data_crossings = np.sort(np.asarray(data_crossings, dtype=float))
    finite("the clock edges", edges)
    finite("the data crossings", data_crossings)
    after = np.searchsorted(data_crossings, edges, side="right")
    if np.any(after == 0):
        raise spice.SimulationError(f"no data crossing before the clock edge at {edges[after == 0][0] * 1e9:.3f} ns")
    if np.any(after == data_crossings.size):
        raise spice.SimulationError("no data crossing after the clock edge at "
                                    f"{edges[after == data_crossings.size][0] * 1e9:.3f} ns")
    return edges - data_crossings[after - 1], data_crossings[after] - edges


def worst_margins(edges_by_sampler, data_crossings):
    """Smallest early and smallest late time over the edges of every sampler."""
    if not edges_by_sampler:
        raise spice.SimulationError("no sampler's edges to measure")
    early, late = [], []
    for edges in edges_by_sampler:
        before, after = margins(edges, data_crossings)
        early.append(before.min())
        late.append(after.min())
    return float(min(early)), float(min(late))


def centring(early, late, decision):
    """Timing margin and the instant's offset from the eye's centre as the sampler sees it (positive when late)."""
    finite("the early and late times and the decision delay", [early, late, decision])
    before, after = early + decision, late - decision
    return min(before, after), (before - after) / 2


def centre_distance(centre, step):
    """The instant's distance from the eye's centre in phase codes."""
    if not step > 0:
        raise ValueError(f"the delay line's step is {step}, not positive")
    finite("the centre offset", [centre])
    return abs(centre) / step


def decision_delay(params):
    """The sampler's decision delay after its clock's mid-rail edge, from the characterised parameters."""
    values = params.get("sampler_aperture_s")
    if values is None or len(values) != 1 or not math.isfinite(values[0]):
        raise ValueError(f"the parameters give no single finite sampler_aperture_s ({values})")
    return float(values[0])


def code_step(codes, delays, code):
    """Delay-line step at a phase code (s per code), the slope of the characterised table there; at a code of the
    table, the mean of the slopes on either side."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 2:
        raise ValueError("the clock delay table needs two or more codes, one delay each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))) or np.any(np.diff(codes) <= 0):
        raise ValueError("the clock delay table's codes must rise and every value must be finite")
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"phase code {code} lies outside the clock delay table ({codes[0]:g} to {codes[-1]:g})")
    slopes = np.diff(delays) / np.diff(codes)
    segment = min(int(np.searchsorted(codes, code, side="right")) - 1, slopes.size - 1)
    around = slopes[segment - 1:segment + 1] if code == codes[segment] and segment > 0 else slopes[segment:segment + 1]
    if not np.all(around > 0):
        raise ValueError(f"the clock delay table's slope at phase code {code} is not positive")
    return float(around.mean())


def circular_mean(instants, unit=UNIT):
    """Mean of the instants modulo the unit interval, in [0, unit); crossings spread over the whole interval fail."""
    instants = np.asarray(instants, dtype=float)
    finite("the crossing instants", instants)
    if instants.size < 2:
        raise spice.SimulationError("fewer than two crossings to average")
    angle = 2 * np.pi * instants / unit
    sine, cosine = np.sin(angle).mean(), np.cos(angle).mean()
    if math.hypot(sine, cosine) < 0.5:
        raise spice.SimulationError("the crossings are spread over the unit interval and have no mean phase")
    return float(math.atan2(sine, cosine) * unit / (2 * np.pi)) % unit


def circular_difference(first, second, unit=UNIT):
    """|first - second| on the unit interval's circle, in [0, unit / 2]."""
    finite("the crossing phases", [first, second])
    return float(abs((first - second + unit / 2) % unit - unit / 2))


def disagreements(times, data, instants, received):
    """Received bits whose level differs from the sign of the data at its decision instant."""
    finite("the decision instants", instants)
    level = np.interp(instants, np.asarray(times, dtype=float), np.asarray(data, dtype=float)) > 0
    return int(np.count_nonzero(level != (np.asarray(received) > 0)))
