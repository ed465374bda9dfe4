import numpy as np


def sample(times, values, instants):
    """Values of a waveform at the given instants, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) < 0):
        raise ValueError("a waveform needs at least two points in time order")
    if instants.size and (instants.min() < times[0] or instants.max() > times[-1]):
        raise ValueError("an instant lies outside the waveform")
    return np.interp(instants, times, values)


def falling_edges(times, values, threshold):
    """Times at which the waveform falls through the threshold, interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (values[index] - threshold) / (values[index] - values[index + 1])
    return times[index] + share * (times[index + 1] - times[index])


def interleave(even_words, odd_words):
    """The received stream: each word's bits in time order, even bit first (e0 o0 e1 o1 ...)."""
    even_words = np.asarray(even_words)
    odd_words = np.asarray(odd_words)
    if even_words.shape != odd_words.shape or even_words.ndim != 2:
        raise ValueError("even and odd words must be arrays of the same shape (words, bits)")
    stream = np.empty((even_words.shape[0], 2 * even_words.shape[1]), dtype=np.uint8)
    stream[:, 0::2] = even_words
    stream[:, 1::2] = odd_words
    return stream.reshape(-1)


def align(received, sent):
    """Best alignment of the received bits against one period of the sent pattern, repeated.

    Returns (offset, errors): received[i] is compared with sent[(offset + i) % len(sent)].
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.size == 0 or sent.size == 0:
        raise ValueError("nothing to compare")
    period = sent.size
    best = None
    for offset in range(period):
        expected = sent[(offset + np.arange(received.size)) % period]
        errors = int(np.count_nonzero(expected != received))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best
