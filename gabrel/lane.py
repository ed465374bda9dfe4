import argparse
import os
import resource
from pathlib import Path

import numpy as np

from . import bits, eye, prbs, spice, stimulus, supply

UNIT = 500e-12
EDGE = 60e-12
SWING = 0.6
COMMON = 0.9
OFFSET_UNITS, OFFSET_LSBS, PHASE_UNITS = 15, 3, 63
ROOT = Path.cwd()


def includes(header, netlist):
    models = ROOT / "benches" / "models"
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'pulse_frontend.spice'}",
        f".include {ROOT / 'spice' / 'rx_lane.spice'}",
        f".include {models / 'channel.spice'}",
        f".include {models / 'pad.spice'}",
    ])


def driver(name, pattern, stop):
    """A voltage-mode driver through its channel copy and the pads: 50 ohm a side, 60 ps edges."""
    times, values = stimulus.nrz_pwl(pattern, UNIT, EDGE, -SWING / 4, SWING / 4)
    if stop > times[-1]:
        times = np.append(times, stop)
        values = np.append(values, values[-1])
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = list(zip(times, COMMON + sign * values))
        lines += [f"v{name}_{side} {name}_source_{side} 0 {spice.pwl(points)}",
                  f"r{name}_{side} {name}_source_{side} {name}_tx_{side} 50"]
    lines += [f"x{name}_channel {name}_tx_p {name}_tx_n {name}_p {name}_n 0 channel",
              f"x{name}_pad_p {name}_p vdd_die vss_die pad",
              f"x{name}_pad_n {name}_n vdd_die vss_die pad"]
    return lines


def feed(seed, stop, neighbours=True):
    """Package R-L feed per rail, on-die decap, and the neighbouring lanes' current."""
    lines = ["vboard vdd_board 0 {vdd}",
             "rfeed_vdd vdd_board vdd_package 0.2",
             "lfeed_vdd vdd_package vdd_die 1n",
             "rfeed_vss 0 vss_package 0.2",
             "lfeed_vss vss_package vss_die 1n",
             "cdecap vdd_die decap_esr 200p",
             "rdecap decap_esr vss_die 0.2",
             "vmeter vdd_die vdd_lane 0",
             "iref vdd_lane iref_pin 20u",
             "rtie_high vdd_lane high 1k",
             "rtie_low low vss_die 1k"]
    if neighbours:
        lines.append(f"ineighbour vdd_die vss_die {spice.pwl(supply.neighbour_current(seed, stop))}")
    return lines


def code_nets(offset_code, phase_code):
    units, lsb = divmod(offset_code, 8)
    offset = ["high" if index < units else "low" for index in range(OFFSET_UNITS)]
    offset += ["high" if lsb >> index & 1 else "low" for index in range(OFFSET_LSBS)]
    phase = ["high" if index < phase_code else "low" for index in range(PHASE_UNITS)]
    return offset, phase


def phase_steps(codes, starts):
    """Phase inputs that step through increasing codes at the given times, one CMOS-level source a group of units."""
    lines, phase = [], []
    for index in range(PHASE_UNITS):
        window = next((number for number, code in enumerate(codes) if code > index), None)
        if window is None:
            phase.append("low")
        elif window == 0:
            phase.append("high")
        else:
            phase.append(f"phase_step{window}")
    for window in sorted({int(net[10:]) for net in phase if net.startswith("phase_step")}):
        time = starts[window]
        lines += [f"vphase_step{window} phase_source{window} vss_die pwl(0 0 {time:.4e} 0 {time + 0.1e-9:.4e} {{vdd}})",
                  f"rphase_step{window} phase_source{window} phase_step{window} 1k"]
    return lines, phase


def lane_instance(offset_code, phase, sync_until):
    """The lane with its code inputs, div_sync and output loads; phase is the list of 63 phase-unit nets."""
    offset, _ = code_nets(offset_code, 0)
    words = " ".join(f"even{index}" for index in range(4)) + " " + " ".join(f"odd{index}" for index in range(4))
    sync = [(0, 0), (0.1e-9, 0), (0.2e-9, 1), (sync_until, 1), (sync_until + 0.1e-9, 0)]
    return [
        f"vsync sync_source vss_die {spice.pwl([(time, level * 1.8) for time, level in sync])}",
        "rsync sync_source div_sync 1k",
        "xlane data_p data_n clock_p clock_n iref_pin",
        "+ " + " ".join(offset),
        "+ " + " ".join(phase),
        f"+ div_sync {words} clk250 vdd_lane vss_die rx_lane",
        *(f"cload_{net} {net} vss_die 5f" for net in words.split()),
        "cload_clk250 clk250 vss_die 50f",
    ]


def control(stop, vectors, table):
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale",
        "save " + " ".join(vectors),
        "option klu",
        f"tran 5p {stop:.4e} 0 20p",
        f"wrdata {table} " + " ".join(vectors),
        ".endc", ".end"])


def characterise(paths, folder, seed, codes, settle=8e-9, window=4e-9):
    """One run on a quiet supply that steps the phase code: the eye centre at the limiter output (time after the
    driver's bit boundaries) and the delay from the forwarded clock's rising edge at the driver to clk, each code."""
    header, netlist = paths
    starts = [0.0] + [settle + index * window for index in range(len(codes) - 1)]
    stop = starts[-1] + window
    count = int(round(stop / UNIT))
    pattern = prbs.prbs(7, count, seed)
    steps, phase = phase_steps(codes, starts)
    deck = ["lane characterisation", includes(header, netlist), *feed(seed, stop, neighbours=False),
            *driver("data", pattern, stop), *driver("clock", stimulus.clock_bits(count), stop), *steps,
            *lane_instance(64, phase, 2e-9)]
    vectors = ["v(xlane.data_p)", "v(xlane.data_n)", "v(xlane.clk)", "v(vdd_lane)", "v(vss_die)"]
    deck.append(control(stop, vectors, "characterise.txt"))
    spice.run("\n".join(deck), folder, "characterise")
    times, (data_p, data_n, clock, rail, ground) = spice.read_table(folder / "characterise.txt", len(vectors))
    keep = times > settle
    data = eye.measure(times[keep], (data_p - data_n)[keep], UNIT, 0.0, pattern, (0, 8))
    if not data["width"] > 0:
        raise spice.SimulationError("the data path's eye at the limiter output is closed at this corner")
    rising = rising_edges(times, clock - (ground + rail) / 2)
    delays = []
    for code, end in zip(codes, starts[1:] + [stop]):
        edges = rising[(rising > end - 2.3e-9) & (rising < end)]
        spacing = np.diff(edges)
        if len(edges) < 2 or np.any(np.abs(spacing - 1e-9) > 0.1e-9):
            delays.append(float("nan"))
        else:
            delays.append(float(np.median(np.mod(edges, 1e-9))))
    delays = np.array(delays)
    good = np.isfinite(delays)
    if np.count_nonzero(good) < 2:
        raise spice.SimulationError(f"clk keeps a 1 ns period at fewer than two of the phase codes {codes}")
    delays[good] = np.unwrap(delays[good], period=1e-9)
    return data, delays


def rising_edges(times, values):
    return bits.falling_edges(times, -np.asarray(values), 0.0)


def pick_phase(codes, delays, centre):
    """Phase code whose clk edge lands nearest the eye centre, modulo one UI (either sampler may take a bit).

    Codes whose clock lost or gained edges carry no delay (nan); the pick stays between the good codes.
    """
    codes, delays = np.asarray(codes), np.asarray(delays, dtype=float)
    good = np.isfinite(delays)
    codes, delays = codes[good], delays[good]
    every = np.arange(codes[0], codes[-1] + 1)
    table = np.interp(every, codes, delays)
    miss = np.mod(table - centre + UNIT / 2, UNIT) - UNIT / 2
    best = int(np.argmin(np.abs(miss)))
    return int(every[best]), float(miss[best])


def run_lane(paths, folder, seed, phase_code, count, settle):
    header, netlist = paths
    pattern = prbs.prbs(7, count, seed)
    stop = count * UNIT
    deck = ["transistor lane", includes(header, netlist), *feed(seed, stop), *driver("data", pattern, stop),
            *driver("clock", stimulus.clock_bits(count), stop),
            *lane_instance(64, code_nets(64, phase_code)[1], settle / 2)]
    words = [f"v(even{index})" for index in range(4)] + [f"v(odd{index})" for index in range(4)]
    vectors = words + ["v(clk250)", "v(xlane.data_p)", "v(xlane.data_n)", "v(vdd_lane)", "v(vss_die)", "i(vmeter)"]
    deck.append(control(stop, vectors, "lane.txt"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run("\n".join(deck), folder, "lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    times, columns = spice.read_table(folder / "lane.txt", len(vectors))
    return pattern, times, dict(zip(vectors, columns)), cpu


def compare(pattern, times, waves, settle):
    """Words captured on the falling edge of clk250 after settling, interleaved and aligned with PRBS7."""
    ground, rail = waves["v(vss_die)"], waves["v(vdd_lane)"]
    middle = (ground + rail) / 2
    edges = bits.falling_edges(times, waves["v(clk250)"] - middle, 0.0)
    edges = edges[(edges > settle) & (edges < times[-1] - 0.2e-9)]
    if len(edges) < 4:
        raise spice.SimulationError(f"clk250 has only {len(edges)} falling edges after settling")
    even = np.array([bits.sample(times, waves[f"v(even{index})"] - middle, edges) > 0 for index in range(4)]).T
    odd = np.array([bits.sample(times, waves[f"v(odd{index})"] - middle, edges) > 0 for index in range(4)]).T
    received = bits.interleave(even.astype(np.uint8), odd.astype(np.uint8))
    offset, errors = bits.align(received, pattern[:127])
    return received.size, errors, offset


def main():
    parser = argparse.ArgumentParser(description="transistor lane bench: characterise, pick the phase, run the lane")
    parser.add_argument("--bits", type=int, default=166)
    parser.add_argument("--settle", type=float, default=12e-9)
    args = parser.parse_args()
    header, netlist, folder = spice.corner_paths()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    pattern_seed = 0x5A
    paths = (header, netlist)

    codes = [0, 21, 42, 63]
    data, delays = characterise(paths, folder, pattern_seed, codes)
    centre = data["centre"] * UNIT
    phase_code, miss = pick_phase(codes, delays, centre)
    print(f"data_eye_centre_ps = {centre * 1e12:.1f}")
    for code, delay in zip(codes, delays):
        if np.isfinite(delay):
            print(f"clock_delay_code{code}_ps = {delay * 1e12:.1f}")
    print(f"clock_codes_lost = {int(np.count_nonzero(~np.isfinite(delays)))}")
    print(f"phase_code = {phase_code}")
    print(f"phase_miss_ps = {miss * 1e12:.1f}")

    pattern, times, waves, cpu = run_lane(paths, folder, pattern_seed, phase_code, args.bits, args.settle)
    checked, errors, offset = compare(pattern, times, waves, args.settle)
    window = times > args.settle
    result = eye.measure(times[window], (waves["v(xlane.data_p)"] - waves["v(xlane.data_n)"])[window], UNIT, 0.0, pattern, (0, 8))
    rail = waves["v(vdd_lane)"] - waves["v(vss_die)"]
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"alignment_offset = {offset}")
    print(f"vdd_ripple_mvpp = {supply.ripple(times, rail, args.settle) * 1e3:.1f}")
    print(f"eye_height_mv = {result['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {result['width']:.3f}")
    print(f"energy_pj_per_bit = {supply.energy_per_bit(times, rail, waves['i(vmeter)'], args.settle, UNIT) * 1e12:.2f}")
    print(f"cpu_s_per_bit = {cpu / args.bits:.2f}")
    print(f"seed = {seed}")


if __name__ == "__main__":
    main()
