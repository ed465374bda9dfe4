import numpy as np


def fold(times, values, unit, start, bits, latency, phases=200):
    """Differential waveform folded on the unit interval.

    The bit sent at index k is taken to lie at the receiver between start + (k + latency) * unit and one unit later.
    Returns the phases (in UI) and, at each phase, the values of every complete bit, with the bits they carry.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    grid = (np.arange(phases) + 0.5) / phases
    first = max(0, int(np.ceil((times[0] - start) / unit - latency)))
    last = min(len(bits), int(np.floor((times[-1] - start) / unit - latency)))
    if last - first < 8:
        raise ValueError("fewer than eight whole bits lie inside the waveform")
    index = np.arange(first, last)
    instants = start + (index[:, None] + latency + grid[None, :]) * unit
    folded = np.interp(instants, times, values)
    return grid, folded, bits[index]


def inner_height(folded, carried):
    """Inner eye height at each phase: the lowest one less the highest zero."""
    ones = folded[carried > 0]
    zeros = folded[carried == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("the pattern needs both ones and zeros")
    return ones.min(axis=0) - zeros.max(axis=0)


def open_width(folded, carried, threshold=0.0):
    """Widest run of phases (in UI) where every one lies above and every zero below the threshold, and its middle."""
    ones = folded[carried > 0]
    zeros = folded[carried == 0]
    good = (ones.min(axis=0) > threshold) & (zeros.max(axis=0) < threshold)
    best, best_end, run = 0, -1, 0
    for position, flag in enumerate(good):
        run = run + 1 if flag else 0
        if run > best:
            best, best_end = run, position
    if best == 0:
        return 0.0, float("nan")
    phases = good.size
    return best / phases, (best_end - (best - 1) / 2 + 0.5) / phases


def measure(times, values, unit, start, bits, latencies, phases=200):
    """Eye height at the best phase and width at the threshold, for the latency that opens the eye most.

    The latencies are tried in half-bit steps over the given range, then the window is centred on the open run.
    Returns a dict with height, width (UI), centre (UI after the start of bit 0 at the receiver) and latency (bits).
    """
    def one(latency):
        grid, folded, carried = fold(times, values, unit, start, bits, latency, phases)
        width, centre = open_width(folded, carried)
        return {"height": float(inner_height(folded, carried).max()), "width": width, "centre": centre, "latency": latency}

    low, high = latencies
    tried = [one(latency) for latency in np.arange(low, high + 1e-9, 0.5)]
    best = max(tried, key=lambda result: (result["width"], result["height"]))
    for _ in range(20):
        if not best["width"] > 0 or abs(best["centre"] - 0.5) < 0.5 / phases:
            break
        best = one(best["latency"] + best["centre"] - 0.5)
    if best["width"] > 0:
        best["centre"] = best["latency"] + best["centre"]
    return best
