import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """Bits of the PRBS of the given order, from the nonzero start state seed."""
    first, second = TAPS[order]
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("a PRBS start state must be nonzero")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits[index] = bit
    return bits


def longest_run(bits):
    """Length of the longest run of identical bits."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        return 0
    edges = np.flatnonzero(np.diff(bits)) + 1
    bounds = np.concatenate(([0], edges, [len(bits)]))
    return int(np.max(np.diff(bounds)))
