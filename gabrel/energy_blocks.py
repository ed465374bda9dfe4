import argparse
import resource
from pathlib import Path

import numpy as np

from . import lane, prbs, spice, stimulus, supply
from .characterise import UNIT, code_nets, control, driver, includes

SOURCE = Path("spice") / "rx_lane.spice"
CELL = "rx_lane_metered"
AGREEMENT_PCT = 1.0

# top-level loads of the lane's supply outside rx_lane, each drawn through its own meter
FEED_LOADS = {"iref": "reference", "rtie_high": "ties"}


class MeterError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with their continuations joined and inline comments removed."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeterError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def metered_lane(text):
    """A copy of rx_lane named rx_lane_metered in which every instance's vdd pin is fed through its own 0 V meter,
    and the metered instances' names without their x, in netlist order."""
    copy, blocks = [], []
    inside = found = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            copy.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1].lower() != "rx_lane":
                raise MeterError(f"unexpected subcircuit {words[1] if len(words) > 1 else ''} in the lane netlist")
            if found:
                raise MeterError("rx_lane is defined twice")
            if "vdd" not in (word.lower() for word in words[2:]):
                raise MeterError("rx_lane has no vdd port")
            copy.append(" ".join([".subckt", CELL, *words[2:]]))
            inside = found = True
            continue
        if head == ".ends":
            copy.append(f".ends {CELL}")
            inside = False
            continue
        if not inside:
            copy.append(line)
            continue

        nodes = [word for word in words[1:] if "=" not in word]
        if head.startswith("x"):
            nodes = nodes[:-1]
        elif "vdd" in (word.lower() for word in nodes):
            raise MeterError(f"{words[0]} reaches vdd outside any instance, so no meter would see its current")
        if "vdd" not in (node.lower() for node in nodes):
            copy.append(line)
            continue

        name = words[0][1:].lower()
        copy.append(" ".join([words[0]] + [f"vdd_{name}" if word.lower() == "vdd" else word for word in words[1:]]))
        copy.append(f"vmeter_{name} vdd vdd_{name} 0")
        blocks.append(name)

    if not found:
        raise MeterError("the netlist defines no rx_lane")
    if inside:
        raise MeterError("rx_lane has no .ends")
    if not blocks:
        raise MeterError("no instance in rx_lane has a vdd pin")
    return "\n".join(copy) + "\n", blocks


def metered_feed(lines):
    """The lane's feed with the reference current and the code ties drawn from vdd_lane through their own meters."""
    metered, seen = [], []
    for line in lines:
        words = line.split()
        if words and words[0] in FEED_LOADS:
            name = FEED_LOADS[words[0]]
            if words[1] != "vdd_lane":
                raise MeterError(f"{words[0]} of the feed does not hang from vdd_lane")
            metered += [f"vmeter_{name} vdd_lane vdd_{name} 0", " ".join([words[0], f"vdd_{name}", *words[2:]])]
            seen.append(words[0])
        else:
            metered.append(line)
    missing = sorted(set(FEED_LOADS) - set(seen))
    if missing or len(seen) != len(FEED_LOADS):
        raise MeterError(f"the feed has {', '.join(missing) or 'a repeated load'} out of place")
    return metered


def renamed_instance(lines):
    """lane.lane_instance's lines with the lane cell replaced by the metered copy."""
    renamed, count = [], 0
    for line in lines:
        words = line.split()
        if words and words[-1] == "rx_lane":
            line = line[:line.rindex("rx_lane")] + CELL
            count += 1
        renamed.append(line)
    if count != 1:
        raise MeterError(f"the lane instance names rx_lane {count} times")
    return renamed


def meter_vectors(blocks):
    vectors = {name: f"i(v.xlane.vmeter_{name})" for name in blocks}
    vectors.update({name: f"i(vmeter_{name})" for name in FEED_LOADS.values()})
    return vectors


def energy_per_bit(times, rail, current, start, unit):
    """Energy drawn after the start time, per bit period, of any sign."""
    times = np.asarray(times, dtype=float)
    window = times >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("no supply samples after the start time")
    span = times[window][-1] - times[window][0]
    if span < unit:
        raise ValueError("the window is shorter than one bit")
    power = np.asarray(rail, dtype=float)[window] * np.asarray(current, dtype=float)[window]
    return float(np.trapezoid(power, times[window]) / (span / unit))


def block_energies(times, rail, currents, names, start, unit, quiet=()):
    """Energy per bit of each named meter. Every block must draw energy; the quiet ones (static ties) may read
    zero or a little below it."""
    energies = {}
    for name in names:
        current = currents.get(name)
        if current is None:
            raise MeterError(f"no meter current for {name}")
        if len(current) != len(times):
            raise MeterError(f"the meter current of {name} has {len(current)} samples, not {len(times)}")
        energy = energy_per_bit(times, rail, current, start, unit)
        if not np.isfinite(energy) or (name not in quiet and not energy > 0):
            raise MeterError(f"{name} draws {energy:.4g} J a bit: its meter is reversed or dead")
        energies[name] = energy
    return energies


def agreement(parts, whole):
    """Distance of the blocks' sum from the whole lane's energy, in percent of the whole."""
    if not whole > 0:
        raise MeterError(f"the whole lane's energy is {whole}")
    return abs(sum(parts.values()) - whole) / whole * 100


def run(paths, folder, codes, count, settle, seed):
    header, netlist = paths
    copy, blocks = metered_lane(SOURCE.read_text())
    copy_path = folder / f"{CELL}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    copy_path.write_text(copy)

    pattern = prbs.prbs(7, count, seed)
    stop = count * UNIT
    meters = meter_vectors(blocks)
    words = [f"v(even{index})" for index in range(4)] + [f"v(odd{index})" for index in range(4)]
    vectors = words + ["v(clk250)", *lane.CLOCKS, "v(vdd_lane)", "v(vss_die)", "i(vmeter)", *meters.values()]
    phase = code_nets(codes[0], codes[1])[1]
    deck = ["transistor lane with a meter on every block's supply", includes(header, netlist, lane=False),
            f".include {copy_path.resolve()}", *metered_feed(lane.feed(seed, stop)),
            *driver("data", pattern, stop), *driver("clock", stimulus.clock_bits(count), stop),
            *renamed_instance(lane.lane_instance(codes[0], phase, settle / 2)), control(stop, vectors, "lane.txt")]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run("\n".join(deck), folder, "lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    times, columns = spice.read_table(folder / "lane.txt", len(vectors))
    waves = dict(zip(vectors, columns))
    currents = {name: waves[vector] for name, vector in meters.items()}
    return pattern, times, waves, currents, list(meters), cpu


def main():
    parser = argparse.ArgumentParser(description="energy per bit of each block of the transistor lane")
    parser.add_argument("--offset-code", type=int, required=True)
    parser.add_argument("--phase-code", type=int, required=True)
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--settle", type=float, default=12e-9)
    args = parser.parse_args()
    if not (0 <= args.offset_code <= 127 and 0 <= args.phase_code <= 63):
        raise SystemExit("offset code must lie in 0 to 127 and phase code in 0 to 63")
    header, netlist, folder = spice.corner_paths()
    seed = 0x5A

    try:
        pattern, times, waves, currents, names, cpu = run((header, netlist), Path(folder),
                                                          (args.offset_code, args.phase_code), args.bits,
                                                          args.settle, seed)
        checked, errors, _ = lane.compare(pattern, times, waves)
        rail = waves["v(vdd_lane)"] - waves["v(vss_die)"]
        whole = supply.energy_per_bit(times, rail, waves["i(vmeter)"], args.settle, UNIT)
        parts = block_energies(times, rail, currents, names, args.settle, UNIT, quiet=("ties",))
        distance = agreement(parts, whole)
    except (MeterError, spice.SimulationError, ValueError) as error:
        raise SystemExit(f"energy by block failed: {error}") from None

    print(f"offset_code = {args.offset_code}")
    print(f"phase_code = {args.phase_code}")
    print(f"bits_checked = {checked}")
    print(f"bit_errors = {errors}")
    print(f"bits_in_window = {(times[-1] - times[times >= args.settle][0]) / UNIT:.1f}")
    for name, energy in parts.items():
        print(f"energy_{name}_pj_per_bit = {energy * 1e12:.4f}")
    print(f"energy_blocks_sum_pj_per_bit = {sum(parts.values()) * 1e12:.3f}")
    print(f"energy_lane_pj_per_bit = {whole * 1e12:.3f}")
    print(f"energy_agreement_pct = {distance:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    if distance > AGREEMENT_PCT:
        raise SystemExit(f"energy by block failed: the blocks' sum is {distance:.2f} % from the whole lane's, "
                         f"more than {AGREEMENT_PCT} %")


if __name__ == "__main__":
    main()
