import argparse
import os
import re
import resource
from pathlib import Path

import numpy as np

from . import bits, characterise, eye, lane_check, model_bench, prbs, spice, stimulus, supply, timing
from .characterise import UNIT, code_nets, control, driver, includes, read_params

TEMPERATURE = re.compile(r"(?im)^[ \t]*\.temp[ \t]+\S+[ \t]*$")

WORDS = [f"v(even{index})" for index in range(4)] + [f"v(odd{index})" for index in range(4)]
CLOCKS = ["v(xlane.clk)", "v(xlane.clkb)", "v(div_sync)"]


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


def run_lane(paths, folder, seed, codes, count, settle):
    header, netlist = paths
    pattern = prbs.prbs(7, count, seed)
    stop = count * UNIT
    deck = ["transistor lane", includes(header, netlist), *feed(seed, stop), *driver("data", pattern, stop),
            *driver("clock", stimulus.clock_bits(count), stop),
            *lane_instance(codes[0], code_nets(codes[0], codes[1])[1], settle / 2)]
    vectors = WORDS + ["v(clk250)", *CLOCKS, "v(xlane.data_p)", "v(xlane.data_n)", "v(vdd_lane)", "v(vss_die)",
                       "i(vmeter)"]
    deck.append(control(stop, vectors, "lane.txt"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run("\n".join(deck), folder, "lane")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    times, columns = spice.read_table(folder / "lane.txt", len(vectors))
    return pattern, times, dict(zip(vectors, columns)), cpu


def sync_release(times, waves):
    """The instant at which div_sync falls through mid-rail, which it must do once."""
    middle = (np.asarray(waves["v(vss_die)"]) + np.asarray(waves["v(vdd_lane)"])) / 2
    falls = timing.crossings(times, np.asarray(waves["v(div_sync)"]) - middle, -1)
    if falls.size != 1:
        raise spice.SimulationError(f"div_sync falls {falls.size} times, not once")
    return float(falls[0])


def capture(times, waves):
    """Falling edges of clk250 and the words captured on them, interleaved even bit first, with the clock edge that
    decided each bit; from the first word all of whose bits were decided after div_sync fell."""
    missing = [name for name in WORDS + ["v(clk250)", *CLOCKS, "v(vdd_lane)", "v(vss_die)"] if name not in waves]
    if missing:
        raise spice.SimulationError(f"the lane run kept no {', '.join(missing)}")
    ground, rail = waves["v(vss_die)"], waves["v(vdd_lane)"]
    middle = (ground + rail) / 2
    word_clock = waves["v(clk250)"] - middle
    captures = timing.crossings(times, word_clock, -1)
    captures = captures[captures < times[-1] - 0.2e-9]
    rows = timing.word_edges(timing.crossings(times, word_clock, +1), captures,
                             timing.clock_edges(times, waves["v(xlane.clk)"], ground, rail),
                             timing.clock_edges(times, waves["v(xlane.clkb)"], ground, rail))
    release = sync_release(times, waves)
    first = next((index for index, row in enumerate(rows) if row is not None and row.min() > release), None)
    if first is None or len(rows) - first < 4:
        raise spice.SimulationError(f"fewer than 4 words captured on clk250 were decided after div_sync fell at "
                                    f"{release * 1e9:.3f} ns")
    captures, rows = captures[first:], rows[first:]
    if any(row is None for row in rows):
        raise spice.SimulationError("a word captured on clk250 has no clock edges in the record that decided it")
    even = np.array([bits.sample(times, waves[f"v(even{index})"] - middle, captures) > 0 for index in range(4)]).T
    odd = np.array([bits.sample(times, waves[f"v(odd{index})"] - middle, captures) > 0 for index in range(4)]).T
    return captures, bits.interleave(even.astype(np.uint8), odd.astype(np.uint8)), np.concatenate(rows)


def compare(pattern, times, waves):
    """The captured bits aligned with PRBS7: bits compared, errors and the pattern's offset."""
    _, received, _ = capture(times, waves)
    offset, errors = bits.align(received, pattern[:127])
    return received.size, errors, offset


def sampler_timing(times, waves, decided, received, decision, settle):
    """Early and late times at both samplers over the compared bits, and the data's mean crossing phase after
    settling; the bits must follow the sign of the sampler input at their decision instants."""
    data = waves["v(xlane.data_p)"] - waves["v(xlane.data_n)"]
    data_crossings = timing.crossings(times, data)
    disagreeing = timing.disagreements(times, data, decided + decision, received)
    if disagreeing > received.size / 4:
        raise spice.SimulationError(f"{disagreeing} of {received.size} compared bits differ from the sampler input "
                                    "at their clock edges, so the edges are not the ones that decided them")
    early, late = timing.worst_margins([decided[0::2], decided[1::2]], data_crossings)
    crossing = timing.circular_mean(data_crossings[data_crossings > settle], UNIT)
    return early, late, crossing


def header_at(header, temperature, folder):
    """A copy of the corner's header with its one .temp line set to the temperature (C)."""
    text = Path(header).read_text()
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise spice.SimulationError(f"{header} has {len(found)} .temp lines, not one")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"header_{temperature:g}c.spice"
    copy.write_text(TEMPERATURE.sub(f".temp {temperature:g}", text))
    return copy


def decision_at_run(paths, folder, times, waves, table, settle):
    """The sampler's decision delay at the run's own conditions: the aperture deck with the lane's clk edge and data
    common mode, and the swing and edge of the training's characterisation."""
    ground, rail = waves["v(vss_die)"], waves["v(vdd_lane)"]
    window = (None, 0.0, settle, settle + 6e-9)
    shape = characterise.edge_shape(times, waves["v(xlane.clk)"] - ground, rail - ground, window)
    after = times > settle
    common = float(np.mean((waves["v(xlane.data_p)"][after] + waves["v(xlane.data_n)"][after]) / 2
                           - ground[after]))
    data = (common, table["limiter_swing_v"][0], table["limiter_edge_s"][0])
    found = characterise.measure_aperture(paths, folder, characterise.supply_volts(), shape, data)
    return found["sampler_aperture_s"]


def ripple_frequency(times, rail, start, step=10e-12):
    """Frequency of the largest spectral line of the supply after the start time, its mean removed."""
    times = np.asarray(times, dtype=float)
    window = times >= start
    if times[window][-1] - times[window][0] < 10e-9:
        raise ValueError("less than 10 ns of supply to find the ripple's frequency in")
    grid = np.arange(times[window][0], times[window][-1], step)
    values = np.interp(grid, times[window], np.asarray(rail)[window])
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * np.hanning(grid.size)))
    frequencies = np.fft.rfftfreq(grid.size, step)
    spectrum[0] = 0.0
    return float(frequencies[int(np.argmax(spectrum))])


def agreement(model, transistors, name):
    """|model - transistors| / transistors in percent; the transistors' figure must be positive."""
    if not transistors > 0:
        raise spice.SimulationError(f"the transistor lane's {name} is {transistors}, so the model has nothing to meet")
    if not model >= 0:
        raise model_bench.ModelError(f"the model's {name} is {model}")
    return abs(model - transistors) / transistors * 100


def model_agreement(program, params, codes, supply_ripple, result, crossing, folder):
    """The model's eye and mean data crossing at the lane's codes and ripple against the transistors', as lines."""
    ripple, frequency = supply_ripple
    model = model_bench.plain_eye(program, params, codes, ripple * 1e3, frequency / 1e6, folder)
    height_error = agreement(model["eye_height_mv"], result["height"] * 1e3, "eye height")
    width_error = agreement(model["eye_width_ui"], result["width"], "eye width")
    model_crossing = model["data_crossing_ps"] * 1e-12
    if not 0 <= model_crossing < UNIT:
        raise model_bench.ModelError(f"the model's mean data crossing is {model['data_crossing_ps']} ps")
    crossing_error = timing.circular_difference(model_crossing, crossing, UNIT)
    return [f"lane_model_eye_height_mv = {model['eye_height_mv']:.1f}",
            f"lane_model_eye_width_ui = {model['eye_width_ui']:.3f}",
            f"model_height_error_pct = {height_error:.1f}",
            f"model_width_error_pct = {width_error:.1f}",
            f"lane_model_crossing_ps = {model_crossing * 1e12:.1f}",
            f"model_timing_error_ps = {crossing_error * 1e12:.1f}"]


def main():
    parser = argparse.ArgumentParser(description="lane bench: the model bench's steps, then the transistor lane on "
                                                 "the codes that the logic found")
    # The checker counts a word several clk250 periods after its strobe, so the record must run on past the eighth
    # checked word; 232 bits gave seven counted words once the checker added each word over two cycles.
    parser.add_argument("--bits", type=int, default=248)
    parser.add_argument("--settle", type=float, default=12e-9)
    parser.add_argument("--train-temp", type=float,
                        help="characterise and train at this temperature (C), then run the lane at the corner's")
    args = parser.parse_args()
    header, netlist, folder = spice.corner_paths()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    pattern_seed = 0x5A
    try:
        trained_on = header if args.train_temp is None else header_at(header, args.train_temp, folder / "training")
        params, program, codes = model_bench.model_steps(trained_on, netlist, folder)

        pattern, times, waves, cpu = run_lane((header, netlist), folder, pattern_seed, codes, args.bits, args.settle)
        edges, received, decided = capture(times, waves)
        checked = received.size
        offset, errors = bits.align(received, pattern[:127])
        checker = lane_check.check(times, waves, folder / "checker", args.settle)
        expected, differing = lane_check.expected_errors(checker["words"], edges, received, pattern, offset)
        window = times > args.settle
        differential = (waves["v(xlane.data_p)"] - waves["v(xlane.data_n)"])[window]
        result = eye.measure(times[window], differential, UNIT, 0.0, pattern, (0, 8))
        rail = waves["v(vdd_lane)"] - waves["v(vss_die)"]
        ripple = supply.ripple(times, rail, args.settle)
        energy = supply.energy_per_bit(times, rail, waves["i(vmeter)"], args.settle, UNIT)

        table = read_params(params)
        if args.train_temp is not None:
            table["sampler_aperture_s"] = [decision_at_run((header, netlist), folder / "aperture", times, waves, table,
                                                           args.settle)]
        decision = timing.decision_delay(table)
        early, late, crossing = sampler_timing(times, waves, decided, received, decision, args.settle)
        margin, centre = timing.centring(early, late, decision)
        step = timing.code_step(table["clock_codes"], table["clock_delay_s"], codes[1])
        distance = timing.centre_distance(centre, step)

        frequency = ripple_frequency(times, rail, args.settle)
        if args.train_temp is None:
            agreed = model_agreement(program, params, codes, (ripple, frequency), result, crossing, folder / "model")
        else:
            agreed = []
    except (model_bench.ModelError, spice.SimulationError, ValueError) as error:
        raise SystemExit(f"lane bench failed: {error}") from None

    print(f"lane_offset_code = {codes[0]}")
    print(f"lane_phase_code = {codes[1]}")
    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"alignment_offset = {offset}")
    print(f"checker_errors = {checker['checker_errors']}")
    print(f"checker_bits = {16 * checker['words_checked']}")
    print(f"checker_expected_errors = {expected}")
    print(f"checker_words_differing = {differing}")
    print(f"vdd_ripple_mvpp = {ripple * 1e3:.1f}")
    print(f"vdd_ripple_mhz = {frequency / 1e6:.0f}")
    print(f"eye_height_mv = {result['height'] * 1e3:.1f}")
    print(f"eye_width_ui = {result['width']:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.2f}")
    print(f"cpu_s_per_bit = {cpu / args.bits:.2f}")
    print(f"timing_early_ps = {early * 1e12:.1f}")
    print(f"timing_late_ps = {late * 1e12:.1f}")
    print(f"sampler_decision_ps = {decision * 1e12:.1f}")
    print(f"timing_margin_ps = {margin * 1e12:.1f}")
    print(f"centre_offset_ps = {centre * 1e12:.1f}")
    print(f"phase_step_ps = {step * 1e12:.2f}")
    print(f"centre_distance_codes = {distance:.2f}")
    print(f"lane_crossing_ps = {crossing * 1e12:.1f}")
    for line in agreed:
        print(line)
    if args.train_temp is not None:
        print(f"training_temp_c = {args.train_temp:g}")
    print(f"seed = {seed}")
    if checker["words_checked"] < 8:
        raise SystemExit(f"lane bench failed: the logic's checker judged only {checker['words_checked']} words")
    if checker["checker_errors"] != expected or differing:
        raise SystemExit(f"lane bench failed: the logic's checker counted {checker['checker_errors']} errors where "
                         f"the bench's comparison gives {expected}, and {differing} checked words differ from "
                         "the bits the bench captured")


if __name__ == "__main__":
    main()
