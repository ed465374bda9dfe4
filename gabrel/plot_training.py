import argparse
from pathlib import Path

import numpy as np

OUTPUT = Path("doc") / "plots" / "training_tt.png"
STATES = {0: "idle", 1: "sync", 2: "calibrate", 3: "wait for host", 4: "centre", 5: "sync again", 6: "confirm",
          7: "run", 8: "scan"}


def read_trace(path):
    """Rows of time (ns), offset code, phase code and sequencer state from tb/train.sv's trace, in time order."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, offset, phase, state = float(words[0]), int(words[1]), int(words[2]), int(words[3])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: garbled trace line: {line}") from None
        if not (0 <= offset <= 127 and 0 <= phase <= 63):
            raise ValueError(f"{path}:{number}: code out of range: {line}")
        rows.append((time, offset, phase, state))
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} trace lines")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path} is not in time order")
    return table


def main():
    parser = argparse.ArgumentParser(description="offset and phase codes against time through the sequencer")
    parser.add_argument("trace", help="trace file written by tb/train.sv with +trace=")
    parser.add_argument("--run", required=True, help="words naming the run, for the title")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    table = read_trace(args.trace)
    times = table[:, 0] / 1e3
    figure, (offset_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    offset_axes.step(times, table[:, 1], where="post", color="tab:blue", linewidth=0.8)
    phase_axes.step(times, table[:, 2], where="post", color="tab:orange", linewidth=0.8)
    offset_axes.set_ylabel("offset code")
    phase_axes.set_ylabel("phase code")
    phase_axes.set_xlabel("time (us)")

    # sequencer states as bands
    states = table[:, 3].astype(int)
    changes = np.flatnonzero(np.diff(states)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(states)]))
    for number, (start, end) in enumerate(zip(starts, ends)):
        if states[start] < 0:
            continue
        stop = times[end] if end < len(times) else times[-1]
        for axes in (offset_axes, phase_axes):
            axes.axvspan(times[start], stop, color="grey", alpha=0.08 if number % 2 else 0.0)
        if stop - times[start] > 0.03 * (times[-1] - times[0]):
            offset_axes.text((times[start] + stop) / 2, 126, STATES.get(states[start], str(states[start])),
                             ha="center", va="top", fontsize=6, rotation=90)
    offset_axes.set_ylim(0, 128)
    phase_axes.set_ylim(0, 64)
    for axes in (offset_axes, phase_axes):
        axes.grid(alpha=0.3)
    offset_axes.set_title(args.run, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
