import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import channel, pulse_check

OUTPUT = channel.ROOT / "doc" / "plots" / "channel_loss.png"

DECK = """channel loss
.include {model}
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p in_p 50
rsource_n source_n in_n 50
xtrace in_p in_n out_p out_n 0 channel
rload_p out_p 0 50
rload_n out_n 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 10g
let sdd21 = 2*(v(out_p) - v(out_n))
wrdata {data} sdd21
.endc
.end
"""


def simulate(model, folder):
    """SDD21 of the trace alone between 50 ohm ports, from an ngspice ac run of the model."""
    deck = folder / "channel_loss.sp"
    data = folder / "sdd21.txt"
    deck.write_text(DECK.format(model=model, data=data))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=folder)
    table = pulse_check.read_columns(data, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def main():
    parser = argparse.ArgumentParser(description="plot SDD21 of the channel model")
    parser.add_argument("--model", type=Path, default=channel.OUTPUT)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        frequency, sdd21 = simulate(args.model.resolve(), Path(folder))
    gain = 20 * np.log10(np.abs(sdd21))
    at_1g = np.interp(1e9, frequency, gain)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(frequency, gain, color="tab:blue")
    axes.plot([1e9], [at_1g], "o", color="tab:red")
    axes.annotate(f"{at_1g:.2f} dB at 1 GHz", (1e9, at_1g), textcoords="offset points", xytext=(-110, -14), fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(1e7, 1e10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title("10 cm trace alone, schematic, ngspice ac of the channel model", fontsize=8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"{args.output}: {at_1g:.3f} dB at 1 GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
