import argparse

import numpy as np

from . import prbs


def nrz_pwl(bits, unit, edge, low, high, start=0.0):
    """Corner points of an NRZ waveform with linear edges of the given 0 to 100% time, centred on each boundary."""
    levels = np.where(np.asarray(bits) > 0, high, low)
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * unit
            times += [boundary - edge / 2, boundary + edge / 2]
            values += [levels[index - 1], levels[index]]
    times.append(start + len(levels) * unit)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def clock_bits(count):
    return np.arange(count) % 2 == 0


def write_pwl(path, times, values):
    with open(path, "w") as out:
        for time, value in zip(times, values):
            out.write(f"{time:.6e} {value:.6e}\n")


def differential_pwl(path_p, path_n, bits, unit, edge, swing, common, start=0.0):
    """Open-circuit source voltages of each side of a voltage-mode driver: swing is the open-circuit Vppd."""
    half = swing / 4
    times, values = nrz_pwl(bits, unit, edge, -half, half, start)
    write_pwl(path_p, times, common + values)
    write_pwl(path_n, times, common - values)


def main():
    parser = argparse.ArgumentParser(description="PWL files of a driver's two sides")
    parser.add_argument("--pattern", choices=["prbs7", "prbs31", "clock"], default="prbs7")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--unit", type=float, default=500e-12)
    parser.add_argument("--edge", type=float, default=60e-12)
    parser.add_argument("--swing", type=float, default=0.6, help="open-circuit Vppd, twice the swing into 100 ohm")
    parser.add_argument("--common", type=float, default=0.9)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("prefix")
    args = parser.parse_args()
    if args.pattern == "clock":
        bits = clock_bits(args.bits)
    else:
        bits = prbs.prbs(int(args.pattern[4:]), args.bits, args.seed)
    differential_pwl(f"{args.prefix}_p.pwl", f"{args.prefix}_n.pwl", bits, args.unit, args.edge, args.swing, args.common, args.start)
    np.savetxt(f"{args.prefix}.bits", np.asarray(bits, dtype=int), fmt="%d")


if __name__ == "__main__":
    main()
