import argparse
import os
import sys

import numpy as np

from . import prbs
from .spice import read_named_table

PATHS = ("even", "odd")
CLOCKS = {"even": "v(clk)", "odd": "v(clkb)"}
BITS = {"even": "v(bit_even)", "odd": "v(bit_odd)"}


def crossings(time, values, level):
    """Times where values cross level, and whether each crossing rises."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    times = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    return times, after > before


def level_at(time, values, when, level):
    return (np.interp(when, time, values) >= level).astype(int)


def align(sent, received):
    """Fewest mismatches of received against any stretch of sent, and where that stretch starts."""
    sent, received = np.asarray(sent), np.asarray(received)
    if len(received) == 0 or len(received) > len(sent):
        raise ValueError("nothing to align")
    counts = [int(np.sum(sent[offset:offset + len(received)] != received)) for offset in range(len(sent) - len(received) + 1)]
    best = int(np.argmin(counts))
    return counts[best], best


def launch_delays(clock_edges, changes):
    """Each change's delay from the latest clock edge before it."""
    index = np.searchsorted(clock_edges, changes) - 1
    keep = index >= 0
    return changes[keep] - clock_edges[index[keep]]


def setup_times(edges, changes, period):
    """Each edge's time since the last change within one period before it (a full period when there was none)."""
    slack = []
    for edge in edges:
        before = changes[(changes <= edge) & (changes > edge - period)]
        slack.append(edge - before.max() if len(before) else period)
    return np.array(slack)


def hold_times(edges, changes, period):
    """Each edge's time to the first change within one period after it (a full period when there was none)."""
    slack = []
    for edge in edges:
        after = changes[(changes > edge) & (changes <= edge + period)]
        slack.append(after.min() - edge if len(after) else period)
    return np.array(slack)


def stable_windows(changes, gap):
    """Times between groups of changes, a group being changes less than gap apart."""
    changes = np.sort(changes)
    if len(changes) < 2:
        return np.array([])
    spaces = np.diff(changes)
    return spaces[spaces > gap]


def figures(waves, sent, start, bit_period=1e-9):
    time = waves["time"]
    level = 0.5 * np.max(waves["v(clk)"])
    later = lambda edges: edges[edges >= start]

    clock_rise = {}
    for path in PATHS:
        edges, rising = crossings(time, waves[CLOCKS[path]], level)
        clock_rise[path] = edges[rising]
        if len(later(clock_rise[path])) < 8:
            raise ValueError(f"too few {path} clock edges")
    edges, rising = crossings(time, waves["v(clk250)"], level)
    clk250_fall = later(edges[~rising])
    if len(clk250_fall) < 3:
        raise ValueError("too few clk250 falling edges")

    delay, register, register_hold, word_changes = [], [], [], {}
    for path in PATHS:
        bit_changes = later(crossings(time, waves[BITS[path]], level)[0])
        delay.append(launch_delays(clock_rise[path], bit_changes).max())
        inputs = [BITS[path]] + [f"v(xdeser_{path}.shift{k})" for k in range(3)] + [f"v(xdeser_{path}.next{k})" for k in range(4)]
        changes = np.sort(np.concatenate([crossings(time, waves[name], level)[0] for name in inputs]))
        register.append(setup_times(later(clock_rise[path]), changes, bit_period).min())
        register_hold.append(hold_times(later(clock_rise[path])[:-1], changes, bit_period).min())
        word_changes[path] = later(np.sort(np.concatenate([crossings(time, waves[f"v({path}{k})"], level)[0] for k in range(4)])))

    every_word = np.sort(np.concatenate(list(word_changes.values())))
    word_period = 4 * bit_period
    captures = clk250_fall[clk250_fall + word_period <= time[-1]]
    word_setup = setup_times(captures, every_word, word_period).min()
    word_hold = hold_times(captures, every_word, word_period).min()
    valid = min(stable_windows(word_changes[path], bit_period / 2).min() for path in PATHS)

    received = []
    for capture in captures:
        for bit in range(4):
            for path in PATHS:
                received.append(level_at(time, waves[f"v({path}{bit})"], capture, level))
    errors, _ = align(sent, received)
    register_setup = min(register)
    return {
        "bit_errors": errors,
        "bits_checked": len(received),
        "setup_margin_ps": 1e12 * min(register_setup, word_setup),
        "register_setup_ps": 1e12 * register_setup,
        "register_hold_ps": 1e12 * min(register_hold),
        "word_setup_ps": 1e12 * word_setup,
        "word_hold_ps": 1e12 * word_hold,
        "word_valid_ns": 1e9 * valid,
        "sampler_delay_ps": 1e12 * max(delay),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit errors and timing of the deserialiser bench")
    parser.add_argument("--bits", type=int, default=130)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--start", type=float, default=10e-9, help="first time judged, after the divider sync")
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "deser4_waves.txt"))
    args = parser.parse_args(argv)
    waves = read_named_table(args.waves)
    result = figures(waves, prbs.prbs(7, args.bits, args.seed), args.start)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
