import argparse
import re
from pathlib import Path

import numpy as np

OUTPUT = Path("doc") / "plots" / "contour_tt.png"
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
CONTOUR = re.compile(r"^\s*contour\s+(\d+)\s+(\d+)\s+(\d+)\s*$")


def read_run(path):
    """Trim code, chosen phase code and the 64 contour rows (phase, first failing code above, below) of a run."""
    figures, rows = {}, {}
    for line in Path(path).read_text().splitlines():
        match = CONTOUR.match(line)
        if match:
            rows[int(match.group(1))] = (int(match.group(2)), int(match.group(3)))
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if figures.get("trained") != "1":
        raise ValueError(f"{path} is not a trained run")
    if sorted(rows) != list(range(64)):
        raise ValueError(f"{path} holds {len(rows)} of the 64 contour lines")
    try:
        trim, phase = int(figures["trim_code"]), int(figures["phase_code"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} lacks a trim or phase code") from None
    contour = np.array([(p, *rows[p]) for p in range(64)])
    return trim, phase, contour


def main():
    parser = argparse.ArgumentParser(description="eye-scan contour of a trained model run")
    parser.add_argument("run_log", help="printed lines of tb/train.sv")
    parser.add_argument("--run", required=True, help="words naming the run, for the title")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trim, phase, contour = read_run(args.run_log)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(contour[:, 0], contour[:, 1] - trim, where="mid", color="tab:blue", label="first failing code above")
    axes.step(contour[:, 0], contour[:, 2] - trim, where="mid", color="tab:red", label="first failing code below")
    axes.axvline(phase, color="grey", linestyle="--", linewidth=0.8, label=f"chosen phase {phase}")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("phase code")
    axes.set_ylabel(f"offset code from the trim ({trim})")
    axes.set_xlim(-0.5, 63.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="lower right")
    axes.set_title(args.run, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
