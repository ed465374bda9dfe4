import argparse
from pathlib import Path

import numpy as np

from . import eye, prbs, spice
from .lane import UNIT

OUTPUT = Path("doc") / "plots" / "eye_limiter_tt.png"


def main():
    parser = argparse.ArgumentParser(description="eye at the limiter output from a lane run's table")
    parser.add_argument("folder", help="the lane bench's working folder, holding lane.txt")
    parser.add_argument("--run", required=True, help="words naming the run, for the title")
    parser.add_argument("--settle", type=float, default=12e-9)
    parser.add_argument("--seed", type=int, default=0x5A)
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    times, columns = spice.read_table(Path(args.folder) / "lane.txt", 14)
    difference = columns[9] - columns[10]
    window = times > args.settle
    times, difference = times[window], difference[window]
    count = int(round(times[-1] / UNIT)) + 1
    pattern = prbs.prbs(7, count, args.seed)
    result = eye.measure(times, difference, UNIT, 0.0, pattern, (0, 8))

    phase = np.mod(times / UNIT - result["centre"] + 1.0, 2.0) - 1.0
    order = np.argsort(times)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    breaks = np.flatnonzero(np.diff(phase[order]) < 0) + 1
    for piece in np.split(order, breaks):
        axes.plot(phase[piece] * UNIT * 1e12, difference[piece] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("limiter output (mV, differential)")
    axes.set_title(f"{args.run}\nheight {result['height'] * 1e3:.0f} mV, width {result['width']:.2f} UI", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"eye_height_mv = {result['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {result['width']:.3f}")


if __name__ == "__main__":
    main()
