import argparse
import os
import sys

import numpy as np

from .spice import read_named_table

PERIOD = 1e-9
UI = 500e-12
SETTLE = 8e-9
WINDOW = 4e-9
CODES = 64
MARGIN = 50e-12

# differential nets from the pads to the delay line's output, in signal order
CHAIN = ("pad", "received", "quarter", "half", "three_quarter", "delayed")


def edges(time, values, level, hysteresis):
    """Rising and falling crossings of level, each counted once the signal has gone hysteresis beyond it."""
    rising, falling = [], []
    state = None
    for index in range(1, len(values)):
        value = values[index]
        if value > level + hysteresis and state is not True:
            if state is not None:
                rising.append(_last_crossing(time, values, index, level))
            state = True
        elif value < level - hysteresis and state is not False:
            if state is not None:
                falling.append(_last_crossing(time, values, index, level))
            state = False
    return np.array(rising), np.array(falling)


def _last_crossing(time, values, index, level):
    """Interpolated time of the latest crossing of level at or before sample index."""
    while index > 0 and (values[index - 1] - level) * (values[index] - level) > 0:
        index -= 1
    before, after = values[index - 1], values[index]
    if after == before:
        return time[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def trace(when, chain):
    """Time of the pad edge that made the edge at when, stepping back one net at a time.

    Every hop must be shorter than a clock period, so the latest edge of the same sense before
    the later one is its cause.
    """
    for crossings in reversed(chain):
        earlier = crossings[crossings < when]
        if len(earlier) == 0 or when - earlier[-1] >= PERIOD:
            raise ValueError(f"no cause found for the edge at {when:.4e} s")
        when = earlier[-1]
    return when


def last_in(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if len(inside) == 0:
        raise ValueError(f"no clock edge between {start:.4e} and {stop:.4e} s")
    return inside[-1]


def code_delays(waves, codes=CODES, settle=SETTLE, window=WINDOW):
    """Delay of the clk rising, clk falling and clkb rising edges in the last cycle of each code's window."""
    time = waves["time"]
    rising, falling = {}, {}
    for name in CHAIN:
        swing = np.max(np.abs(waves[name]))
        rising[name], falling[name] = edges(time, waves[name], 0.0, 0.2 * swing)
    supply = np.max(waves["clock"])
    clock_rise, clock_fall = edges(time, waves["clock"], supply / 2, 0.2 * supply)
    clockb_rise, _ = edges(time, waves["clock_b"], supply / 2, 0.2 * supply)
    up = [rising[name] for name in CHAIN]
    down = [falling[name] for name in CHAIN]
    table = np.zeros((codes, 3))
    for code in range(codes):
        stop = settle + (code + 1) * window - MARGIN
        # a little over a period, so that a slowly drifting edge is never missed
        start = stop - 1.2 * PERIOD
        edge = last_in(clock_rise, start, stop)
        table[code, 0] = edge - trace(edge, up)
        edge = last_in(clock_fall, start, stop)
        table[code, 1] = edge - trace(edge, down)
        edge = last_in(clockb_rise, start, stop)
        table[code, 2] = edge - trace(edge, down)
    return table


def divider_errors(time, divided, start, ratio=4):
    """Divider output edges gained or lost after start, plus clock counts slipped.

    Each sense is walked on its own from one kept edge to the next, which is the edge nearest one divided period on.
    Other edges within one and a half periods are gained, a period with no edge has lost one, and a kept interval
    that is whole clock periods off has slipped the count by that many. A slip shows in both senses, so the larger
    of the two is counted once.
    """
    period = ratio * PERIOD
    supply = np.max(divided)
    changed, slipped = 0, []
    for crossings in edges(time, divided, supply / 2, 0.2 * supply):
        crossings = crossings[crossings >= start]
        if len(crossings) == 0:
            return max(1, int((time[-1] - start) / period))
        # a divider that starts late shows as a long gap before its first edge
        changed += int((crossings[0] - start) // (period + UI))
        kept, index, slip = crossings[0], 1, 0
        while True:
            candidates = crossings[index:][crossings[index:] <= kept + 1.5 * period]
            if len(candidates) == 0:
                if kept + period + UI > time[-1]:
                    break
                changed += 1
                kept += period
                continue
            nearest = int(np.argmin(np.abs(candidates - kept - period)))
            changed += len(candidates) - 1
            slip += abs(int(np.rint((candidates[nearest] - kept) / PERIOD)) - ratio)
            kept = candidates[nearest]
            index += len(candidates)
        slipped.append(slip)
    return changed + max(slipped)


def figures(waves, codes=CODES):
    table = code_delays(waves, codes)
    clock_rise, clock_fall, clockb_rise = table[:, 0], table[:, 1], table[:, 2]
    steps = np.abs(np.diff(table, axis=0))
    span = min(clock_rise[-1] - clock_rise[0], clock_fall[-1] - clock_fall[0])
    time = waves["time"]
    settled = time >= SETTLE
    current = np.trapezoid(waves["supply"][settled], time[settled]) / (time[settled][-1] - time[settled][0])
    return {
        "step_max_ps": steps.max() * 1e12,
        "range_ui": span / UI,
        "spacing_error_ps": np.max(np.abs(clockb_rise - clock_rise)) * 1e12,
        "edge_errors": divider_errors(time, waves["divided"], SETTLE),
        "delay_min_ps": table[:, :2].min() * 1e12,
        "delay_max_ps": table[:, :2].max() * 1e12,
        "rise_fall_diff_ps": np.max(np.abs(clock_rise - clock_fall)) * 1e12,
        "current_ma": current * 1e3,
        "delay_first_ps": clock_rise[0] * 1e12,
        "delay_middle_ps": clock_rise[codes // 2] * 1e12,
        "delay_last_ps": clock_rise[-1] * 1e12,
    }, table


def edge_delays(waves, start, stop):
    """Delay of every clk and clkb rising edge between start and stop."""
    time = waves["time"]
    rising, falling = {}, {}
    for name in CHAIN:
        swing = np.max(np.abs(waves[name]))
        rising[name], falling[name] = edges(time, waves[name], 0.0, 0.2 * swing)
    delays = []
    for name, chain in (("clock", [rising[net] for net in CHAIN]), ("clock_b", [falling[net] for net in CHAIN])):
        supply = np.max(waves[name])
        clock_rise, _ = edges(time, waves[name], supply / 2, 0.2 * supply)
        inside = clock_rise[(clock_rise >= start) & (clock_rise <= stop)]
        if len(inside) < 2:
            raise ValueError(f"{name}: too few edges between {start:.4e} and {stop:.4e} s")
        delays.append(np.array([edge - trace(edge, chain) for edge in inside]))
    return delays


def ripple_figures(paths, start=25e-9):
    """Peak-to-peak delay of clk and clkb over each ripple run, and the largest of them."""
    values = {}
    for label, path in paths.items():
        waves = read_named_table(path)
        delays = edge_delays(waves, start, waves["time"][-1] - MARGIN)
        values[f"ripple_delay_pp_{label}_ps"] = max(np.ptp(one) for one in delays) * 1e12
        values[f"ripple_supply_min_{label}_v"] = np.min(waves["supply"])
    values["ripple_delay_pp_ps"] = max(value for name, value in values.items() if name.endswith("_ps"))
    return values


def main():
    parser = argparse.ArgumentParser(description="figures of the delay line benches from their waveform tables")
    parser.add_argument("table", nargs="?", help="wrdata file (default: delay_line.txt in $SIGNOFF_DIR)")
    parser.add_argument("--codes", help="write the delay of every code to this file")
    parser.add_argument("--ripple", nargs="*", metavar="TONE",
                        help="read ripple_TONE.txt for each tone instead (default tones: 100e6 500e6)")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if args.ripple is not None:
        tones = args.ripple or ["100e6", "500e6"]
        labels = {tone: f"{float(tone) / 1e6:g}mhz" for tone in tones}
        values = ripple_figures({labels[tone]: os.path.join(folder, f"ripple_{tone}.txt") for tone in tones})
    else:
        values, table = figures(read_named_table(args.table or os.path.join(folder, "delay_line.txt")))
        if args.codes:
            np.savetxt(args.codes, table * 1e12, fmt="%.2f", header="clk_rise_ps clk_fall_ps clkb_rise_ps")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"delay_post: {error}", file=sys.stderr)
        sys.exit(1)
