import argparse
import resource
import sys

import numpy as np

from . import eye, prbs, spice
from .characterise import ROOT, TRIM, UNIT, code_nets, control, data_path, driver, includes

# the lane's pattern
PATTERN_SEED = 0x5A

# the bench's own cells around the front end, from their schematics where the netlist lacks them
LOADS = ("bias", "term", "limiter_stage", "strongarm")

VECTORS = ["v(data_p)", "v(data_n)"]
PERIOD = 127


def frontend_deck(header, netlist, pattern, table):
    """PRBS7 from the lane's driver through the channel and pads into term and the front end at the trim code, its
    outputs loaded by the second limiter stage, that stage by the idle samplers, wire loads as in rx_lane."""
    stop = len(pattern) * UNIT
    offset, _ = code_nets(TRIM, 0)
    defined = spice.subcircuits(netlist)
    loads = [f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in LOADS if cell not in defined]
    deck = ["pulse front end eye", includes(header, netlist, lane=False), *loads,
            "vsupply vdd 0 {vdd}",
            *driver("pad", pattern, stop, ground="0", rail="vdd"),
            *data_path(lambda net, index: f"roffset{index} {net} {offset[index]} 1k"),
            "rtie_high vdd high 1k", "rtie_low low 0 1k",
            control(stop, VECTORS, table)]
    return "\n".join(deck)


def eye_figures(times, differential, pattern, settle):
    """Eye width and height at the second stage's output after settling, and the number of bits folded; fewer than
    one PRBS7 period fails."""
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(differential))):
        raise ValueError("the record holds values that are not numbers")
    window = times > settle
    if not window.any():
        raise ValueError(f"the record ends before the settling time of {settle:.3g} s")
    times, differential = times[window], differential[window]
    result = eye.measure(times, differential, UNIT, 0.0, pattern, (0, 8))
    _, _, carried = eye.fold(times, differential, UNIT, 0.0, pattern, result["latency"])
    if carried.size < PERIOD:
        raise ValueError(f"only {carried.size} bits lie in the eye's record, fewer than one PRBS7 period ({PERIOD})")
    return {"width": result["width"], "height": result["height"], "bits": int(carried.size)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye at the second limiter stage's output behind the pulse front end")
    parser.add_argument("--bits", type=int, default=166)
    parser.add_argument("--settle", type=float, default=12e-9)
    args = parser.parse_args(argv)
    header, netlist, folder = spice.corner_paths()
    pattern = prbs.prbs(7, args.bits, PATTERN_SEED)
    try:
        spice.run(frontend_deck(header, netlist, pattern, "eye.txt"), folder, "frontend")
        times, (positive, negative) = spice.read_table(folder / "eye.txt", len(VECTORS))
        found = eye_figures(times, positive - negative, pattern, args.settle)
    except (spice.SimulationError, ValueError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"eye_width_ui = {found['width']:.3f}")
    print(f"eye_height_mvppd = {found['height'] * 1e3:.1f}")
    print(f"bits_measured = {found['bits']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
