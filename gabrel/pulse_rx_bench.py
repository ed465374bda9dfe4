import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import prbs, spice, stimulus
from .characterise import offset_levels, quiet_line

ROOT = Path.cwd()
UNITS, LSBS = 15, 3
LATCH = ("v(xfront.latch_p)", "v(xfront.latch_n)")
TAILS = ("xreceiver.tail", "xreceiver.hold", "xdac.unit0_tail", "xdac.lsb0_tail")
LOGIC = [ROOT / "rtl" / "offset_cal.sv", ROOT / "rtl" / "code_slew.sv", ROOT / "rtl" / "offset_encode.sv",
         ROOT / "benches" / "cosim" / "calibration.sv"]

# ramp timing
KICK = 3e-9
LEAD = 1e-9
COARSE_HALF = 0.25
COARSE_TIME = 150e-9
COARSE_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
FINE_HALF = 0.012
FINE_TIME = 150e-9
STEP_HALF = 0.015
STEP_TIME = 120e-9
FINE_STEP = 1e-9
HELD_LEVEL = 0.05
EARLY = 0.1
FLIP_SIZE = 0.1
FLIP_TIME = 2e-9

# The bias and the latch's own reference settle in the first few ns, so the
# kicks that set the held states come after them.
HELD_HIGH, HELD_LOW = 29e-9, 49e-9

# driver and line
UNIT = 500e-12
EDGE = 60e-12
SWING = 0.6
COMMON = 0.9
PATTERN_SEED = 1
FIRST_BIT, LAST_BIT = 10, 137

# calibration clock
CLOCK_PERIOD = 4e-9
CLOCK_EDGE = 80e-12
CALIBRATION_LIMIT = 1600


class SearchMissed(RuntimeError):
    pass


CPU = {}


def run(deck, folder, name):
    """spice.run, keeping each deck's CPU time."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log


@dataclass
class Ramp:
    code: int
    rising: bool
    centre: float
    half: float
    duration: float
    kick: float


def code_bits(code):
    """The DAC's 18 inputs for an offset code: 15 thermometer units, then 3 binary LSBs."""
    if not 0 <= code <= 127:
        raise ValueError(f"offset code {code} is outside 0..127")
    return offset_levels(code)


def code_nets():
    return [f"offset_unit{index}" for index in range(UNITS)] + [f"offset_lsb{index}" for index in range(LSBS)]


def core(header, netlist, extra_includes=()):
    """Front end (couple, pulse_rx, offset_dac, first limiter stage), sampler, code inverters, pads and term;
    every deck holds them in this order, so a mismatch sample draws the same devices in every deck of the run."""
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / 'models' / 'pad.spice'}"]
    lines += [f".include {path}" for path in extra_includes]
    lines += [
        "vdd vdd 0 {vdd}",
        "vsupply vdd supply 0",
        "vbias_supply vdd bias_supply 0",
        "iref_source vdd iref dc 20u",
        "xbias iref nbias vb_in bias_supply 0 bias",
        "xfront pad_p pad_n vb_in_p vb_in_n " + " ".join(code_nets()) + " stage_p stage_n nbias supply 0 pulse_frontend",
        "xsampler clock stage_p stage_n sample sample_b vdd 0 strongarm",
    ]

    # code inverters
    for index, net in enumerate(code_nets()):
        lines += [
            f"xcode_p{index} {net} code_in{index} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
            "ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum inverter, as a logic output",
            f"xcode_n{index} {net} code_in{index} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            "ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter, as a logic output",
        ]

    lines += [
        "xpad_p pad_p vdd 0 pad",
        "xpad_n pad_n vdd 0 pad",
        "xterm pad_p pad_n 0 term",
    ]
    return lines


def idle_sampler():
    return ["vclock clock 0 dc 0"]


def ramp_offsets(points):
    """The differential threshold drive, half on each side of vb_in."""
    half = [(time, value / 2) for time, value in points]
    return [f"vramp_p vb_in_p vb_in {spice.pwl(half)}", f"vramp_n vb_in vb_in_n {spice.pwl(half)}"]


def code_sources(schedule, supply):
    """Code inputs through the kit inverters: schedule is a list of (time, code), the first at time 0."""
    lines = []
    levels = [code_bits(code) for _, code in schedule]
    for index in range(UNITS + LSBS):
        points = [(0.0, 0.0 if levels[0][index] else supply)]
        for (time, _), before, after in zip(schedule[1:], levels, levels[1:]):
            if before[index] != after[index]:
                points += [(time, 0.0 if before[index] else supply), (time + 1e-10, 0.0 if after[index] else supply)]
        points.append((schedule[-1][0] + 1e-9, points[-1][1]))
        lines.append(f"vcode{index} code_in{index} 0 {spice.pwl(points)}")
    return lines


def ramp_schedule(ramps, start=0.0):
    """Drive points, code schedule and the ramp windows: each ramp kicks the latch into the state it starts from,
    then sweeps from centre - half to centre + half (rising) or back (falling)."""
    points, schedule, windows = [], [], []
    time = start
    for ramp in ramps:
        begin = ramp.centre - ramp.half if ramp.rising else ramp.centre + ramp.half
        end = ramp.centre + ramp.half if ramp.rising else ramp.centre - ramp.half
        schedule.append((time, ramp.code))
        points += [(time, ramp.kick), (time + KICK, ramp.kick), (time + KICK + LEAD, begin)]
        ramp_start = time + KICK + LEAD
        ramp_stop = ramp_start + ramp.duration
        points.append((ramp_stop, end))
        windows.append((ramp_start, ramp_stop))
        time = ramp_stop + 0.5e-9
    return points, schedule, windows, time


def threshold(time, drive, held, window, rising):
    """Differential input at which the held state first flips inside the window; the latch must start the window
    firmly in the opposite state."""
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SearchMissed(f"no samples in the ramp window {start:.3e} to {stop:.3e}")
    first = np.interp(start, time, held)
    sign = 1 if rising else -1
    if sign * first > -HELD_LEVEL:
        raise SearchMissed(f"the latch does not start the {'rising' if rising else 'falling'} ramp at "
                           f"{start:.3e} s in the opposite state ({first * 1e3:.1f} mV)")
    index = np.flatnonzero(inside)
    flipped = np.flatnonzero(sign * held[index] > 0)
    if flipped.size == 0:
        raise SearchMissed(f"the latch never flips in the ramp window {start:.3e} to {stop:.3e}")
    after = index[flipped[0]]
    before = after - 1
    fraction = held[before] / (held[before] - held[after])
    crossing = time[before] + fraction * (time[after] - time[before])

    # a flip this early means the threshold lies before the window
    if crossing < start + EARLY * (stop - start):
        raise SearchMissed(f"the latch flips at the start of the ramp window {start:.3e} to {stop:.3e}")

    # A zero crossing without regeneration is the output following the drive, not a flip.
    jump = sign * (np.interp(crossing + FLIP_TIME / 2, time, held) - np.interp(crossing - FLIP_TIME / 2, time, held))
    if jump < FLIP_SIZE:
        raise SearchMissed(f"the output crosses zero at {crossing:.4e} s without regenerating "
                           f"({jump * 1e3:.1f} mV in {FLIP_TIME * 1e9:.0f} ns)")
    return float(np.interp(crossing, time, drive))


def largest_step(codes, values):
    """Largest threshold change between adjacent codes among the measured ones."""
    by_code = dict(zip(codes, values))
    steps = [abs(by_code[code + 1] - by_code[code]) for code in sorted(by_code) if code + 1 in by_code]
    if not steps:
        raise SearchMissed("no pair of adjacent codes was measured")
    return max(steps)


def scan_range(up_at_zero, up_at_trim, up_at_top):
    """Smaller of the upward and downward threshold shifts reachable from the trim code."""
    upward = up_at_zero - up_at_trim
    downward = up_at_trim - up_at_top
    if upward <= 0 or downward <= 0:
        raise SearchMissed(f"the DAC does not move the threshold both ways from the trim ({upward * 1e3:.1f} mV up, "
                           f"{downward * 1e3:.1f} mV down)")
    return upward, downward


def residual_steps(trim_up, trim_down, up_at_zero, up_at_top):
    """Midpoint of the two thresholds at the trim code in mean DAC steps, signed: positive when it lies above zero,
    which means the trim code is below the centre code."""
    if trim_up <= trim_down:
        raise SearchMissed(f"the thresholds at the trim code are crossed ({trim_up * 1e3:.2f}, {trim_down * 1e3:.2f} mV)")
    lsb = (up_at_zero - up_at_top) / 127
    if lsb <= 0:
        raise SearchMissed(f"the threshold does not fall from code 0 to code 127 ({lsb * 1e3:.3f} mV a code)")
    return (trim_up + trim_down) / 2 / lsb


def step_codes(trim):
    """Adjacent pairs over the whole range: every thermometer carry, and the binary carries of the trim's octave."""
    first = 8 * (trim // 8)
    codes = {code for code in (first - 1, first, first + 1, first + 2, first + 3, first + 4, first + 7, first + 8)
             if 0 <= code <= 127}
    for unit in range(1, 16):
        codes |= {8 * unit - 1, 8 * unit}
    return sorted(codes)


def run_ramps(paths, folder, name, ramps, supply, time_step, held_code=None):
    """One transient through every ramp; returns the thresholds and, when asked, the held-state record. The time
    step stays small, because a coarse step makes the regeneration's lag differ from ramp to ramp."""
    header, netlist = paths
    lead = HELD_LOW + 2e-9 if held_code is not None else 0.0
    points, schedule, windows, stop = ramp_schedule(ramps, lead)
    if held_code is not None:
        points = [(0, 0), (10e-9, 0), (11e-9, 0.1), (13e-9, 0.1), (14e-9, 0), (30e-9, 0), (31e-9, -0.1),
                  (33e-9, -0.1), (34e-9, 0), (HELD_LOW + 1e-9, 0)] + points
        schedule = [(0.0, held_code)] + schedule
    tails = [spice.inner_net(netlist, "xfront", "pulse_frontend", path) for path in TAILS]
    vectors = ["v(vb_in_p)", "v(vb_in_n)", *LATCH, *(f"v({net})" for net in tails), "i(vsupply)", "i(vbias_supply)"]
    deck = [f"pulse receiver {name}", *core(header, netlist), *quiet_line(), *idle_sampler(),
            *ramp_offsets(points), *code_sources(schedule, supply),
            ".control", "set num_threads=1", "set wr_singlescale",
            "save " + " ".join(vectors),
            f"tran 0.1n {stop:.5e} 0 {time_step:.4e}",
            f"wrdata {name}.txt " + " ".join(vectors),
            ".endc", ".end"]
    run("\n".join(deck), folder, name)
    time, columns = spice.read_table(Path(folder) / f"{name}.txt", len(vectors))
    drive = columns[0] - columns[1]
    held = columns[2] - columns[3]
    found = [threshold(time, drive, held, window, ramp.rising) for ramp, window in zip(ramps, windows)]
    return found, (time, columns)


def held_figures(time, columns):
    """Swing, common mode, tail headroom and currents from the held states at zero input."""
    at = lambda column, moment: float(np.interp(moment, time, columns[column]))
    high = at(2, HELD_HIGH) - at(3, HELD_HIGH)
    low = at(2, HELD_LOW) - at(3, HELD_LOW)
    if high < HELD_LEVEL or low > -HELD_LEVEL:
        raise SearchMissed(f"the latch does not hold both states at zero input ({high * 1e3:.1f}, {low * 1e3:.1f} mV)")
    common = min((at(2, moment) + at(3, moment)) / 2 for moment in (HELD_HIGH, HELD_LOW))
    return {
        "out_swing_mv": (high - low) * 1e3,
        "out_cm_v": common,
        "tail_vds_input_v": at(4, HELD_LOW),
        "tail_vds_hold_v": at(5, HELD_LOW),
        "tail_vds_dac_v": min(at(6, HELD_LOW), at(7, HELD_LOW)),
        "tail_vds_v": min(at(4, HELD_LOW), at(5, HELD_LOW)),
        "frontend_current_ma": at(8, HELD_LOW) * 1e3,
        "bias_current_ma": at(9, HELD_LOW) * 1e3,
    }


CALIBRATION_LINE = re.compile(r"^calibration status (\d+) trim (\d+) up (\d+) down (\d+) at (\d+)", re.M)


def read_calibration(text):
    """Status and codes from the logic's report in the ngspice log; exactly one report must be there."""
    found = CALIBRATION_LINE.findall(text)
    if len(found) != 1:
        raise SearchMissed(f"the calibration reported {len(found)} times, not once")
    status, trim, up, down, _ = (int(value) for value in found[0])
    return {"status": status, "trim_code": trim, "code_up": up, "code_down": down}


def calibrate(paths, folder, supply):
    """The logic's offset calibration against the transistors: d_cosim runs the compiled logic, which reads the
    latch through the limiter stage and the sampler on a 250 MHz clock and drives the codes through the inverters."""
    header, netlist = paths
    folder = Path(folder)
    compiled = folder / "calibration"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, LOGIC)], capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()}")

    # the latch starts at 1, as the last pulse of traffic can leave it
    points = [(0, 0), (10e-9, 0), (11e-9, 0.1), (13e-9, 0.1), (14e-9, 0), (1e-6, 0)]
    middle = supply / 2
    order = list(reversed(range(UNITS + LSBS)))
    logic_outputs = ["reported_logic"] + [f"code_logic{index}" for index in order]
    bridge_inputs = ["reported_logic"] + [f"~code_logic{index}" for index in order]
    analog_outputs = ["calibration_reported"] + [f"code_in{index}" for index in order]
    stop = CALIBRATION_LIMIT * CLOCK_PERIOD
    high_time = CLOCK_PERIOD / 2 - CLOCK_EDGE
    deck = ["pulse receiver offset calibration", *core(header, netlist), *quiet_line(), *ramp_offsets(points),
            f"vclock_source clock_source 0 pulse(0 {supply} 2n {CLOCK_EDGE} {CLOCK_EDGE} {high_time} {CLOCK_PERIOD})",
            "rclock clock_source clock 200",

            # bridges
            # One threshold, no unknown band: an X on the way up would clock the logic twice.
            f".model to_logic adc_bridge in_low={middle} in_high={middle} rise_delay=10p fall_delay=10p",
            f".model from_logic dac_bridge out_low=0 out_high={supply} t_rise=50p t_fall=50p",
            ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"calibration\"]",
            "aread [clock sample] [clock_logic sample_logic] to_logic",
            "alogic [clock_logic sample_logic] [" + " ".join(logic_outputs) + "] logic",
            "adrive [" + " ".join(bridge_inputs) + "] [" + " ".join(analog_outputs) + "] from_logic",
            "rreported calibration_reported 0 1meg",

            ".control", "set num_threads=1",

            # ngspice drops trtol to 1 for any A device, which doubles the time points of this run
            "set xtrtol=7",
            "save v(calibration_reported)",
            f"stop when v(calibration_reported) > {middle}",
            f"tran 0.1n {stop:.4e} 0 2n",
            ".endc", ".end"]
    log = run("\n".join(deck), folder, "calibration")
    return read_calibration(log.read_text())


def driver_lines(bits, stop, start=0.0):
    """The channel bench's driver: 600 mVppd open circuit, 50 ohm a side, 60 ps edges, through the channel."""
    times, values = stimulus.nrz_pwl(bits, UNIT, EDGE, -SWING / 4, SWING / 4, start)
    if stop > times[-1]:
        times = np.append(times, stop)
        values = np.append(values, values[-1])
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = list(zip(times, COMMON + sign * values))
        lines += [f"vdrive_{side} drive_{side} 0 {spice.pwl(points)}", f"rdrive_{side} drive_{side} tx_{side} 50"]
    lines.append("xchannel tx_p tx_n pad_p pad_n 0 channel")
    return lines


def pulse_peaks(time, signal, bits, lag, first=FIRST_BIT, last=LAST_BIT):
    """Peak of every pulse at the latch input, signed by the new bit: bit index, amplitude (positive for a pulse
    that should set the latch the right way), and the peak's time."""
    found = []
    for index in range(first, min(last, len(bits))):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * UNIT + lag
        inside = (time >= centre - UNIT / 2) & (time <= centre + UNIT / 2)
        if np.count_nonzero(inside) < 3:
            raise SearchMissed(f"the record does not cover the pulse of bit {index}")
        sign = 1 if bits[index] else -1
        values = sign * signal[inside]
        peak = int(np.argmax(values))
        found.append((index, float(values[peak]), float(time[inside][peak])))
    if not found:
        raise SearchMissed("no pulse in the record")
    return found


def pulse_lag(time, signal, bits):
    """Delay from a bit boundary at the driver to its pulse's peak at the latch input, the median over every pulse."""
    delays = []
    for index in range(FIRST_BIT, min(LAST_BIT, len(bits))):
        if bits[index] == bits[index - 1]:
            continue
        sign = 1 if bits[index] else -1
        inside = (time >= index * UNIT) & (time <= index * UNIT + 2 * UNIT)
        if np.count_nonzero(inside) < 3:
            raise SearchMissed(f"the record does not cover the pulse of bit {index}")
        delays.append(time[inside][np.argmax(sign * signal[inside])] - index * UNIT)
    if not delays:
        raise SearchMissed("no pulse in the record")
    return float(np.median(delays))


def superpose(step_time, step, bits, time):
    """Latch input for a bit pattern from the response to one rising transition at time zero, which settles to
    zero: every transition adds the step, signed, one unit later than the one before."""
    signal = np.zeros_like(time)
    for index in range(1, len(bits)):
        change = int(bits[index]) - int(bits[index - 1])
        if change:
            signal += change * np.interp(time - index * UNIT, step_time, step, left=0.0, right=step[-1])
    return signal


def rank_pulses(header, netlist, folder, bits):
    """Every pulse of one PRBS7 period through the channel, pads, term and couple into the channel bench's load,
    by superposition of one transition's response."""
    start, stop = 1e-9, 1e-9 + 16 * UNIT
    deck = ["pulse receiver transition response", f".include {header}", f".include {netlist}",
            f".include {ROOT / 'benches' / 'models' / 'pad.spice'}",
            f".include {ROOT / 'benches' / 'models' / 'channel.spice'}",
            "vdd vdd 0 {vdd}",
            *driver_lines(np.array([0, 1]), stop, start=start - UNIT),
            "xpad_p pad_p vdd 0 pad", "xpad_n pad_n vdd 0 pad",
            "xterm pad_p pad_n 0 term", "xcouple pad_p pad_n in_p in_n couple",

            # the channel bench's load, only to rank the pulses
            "vload_bias load_bias 0 1.0", "rload_p in_p load_bias 1k", "rload_n in_n load_bias 1k",
            "cload_p in_p 0 25f", "cload_n in_n 0 25f",
            ".control", "set num_threads=1", "set wr_singlescale", "save v(in_p) v(in_n)", "option klu",
            f"tran 5p {stop:.4e} 0 5p",
            "wrdata rank.txt v(in_p) v(in_n)",
            ".endc", ".end"]
    run("\n".join(deck), folder, "rank")
    time, (positive, negative) = spice.read_table(Path(folder) / "rank.txt", 2)
    step = positive - negative
    step = step - step[0]
    grid = np.arange(0, len(bits) * UNIT, 5e-12)
    signal = superpose(time - start, step, bits, grid)
    lag = pulse_lag(grid, signal, bits)
    return pulse_peaks(grid, signal, bits, lag), lag


@dataclass
class Stretch:
    bit: int
    offset: float


HISTORY = 5
QUIET_BITS = 20
FIRST_TRIALS = (0.15, 0.3, 0.45, 0.6, 0.8)
INNER_TRIALS = (0.25, 0.5, 0.75)
INNER_ROUNDS = ("set", "set_fine")


def stretch_bits(bits, bit):
    return bits[bit - HISTORY:bit + 3]


def stretch_pattern(bits, stretches):
    """Driver bits, the bit boundary of each chosen pulse and the offset drive for stretches played one after
    the other; a quiet lead lets the bias settle before the first.

    The quiet lead is longer than any run of PRBS7, and the first stretch after it set the latch about 90 ps late
    on the extracted front end, so a copy of the first stretch at zero offset follows the lead and is not judged.
    """
    length = HISTORY + 3
    played = [Stretch(stretches[0].bit, 0.0)] + list(stretches)
    first = stretch_bits(bits, played[0].bit)[0]
    pattern = np.concatenate([np.full(QUIET_BITS, first)] + [stretch_bits(bits, stretch.bit) for stretch in played])
    boundaries = [(QUIET_BITS + number * length + HISTORY) * UNIT for number in range(1, len(played))]
    points = [(0.0, 0.0)]
    for number, stretch in enumerate(played):
        start = (QUIET_BITS + number * length) * UNIT
        points += [(start, stretch.offset), (start + length * UNIT - 0.1e-9, stretch.offset)]
    return pattern, boundaries, points


def run_stretches(paths, folder, name, bits, stretches, code, supply):
    """Stretches of the pattern around chosen pulses, each with its own input offset on vb_in; returns per
    stretch the time of its pulse's bit boundary, and the record."""
    header, netlist = paths
    pattern, boundaries, points = stretch_pattern(bits, stretches)
    stop = len(pattern) * UNIT
    vectors = ["v(xfront.in_p)", "v(xfront.in_n)", *LATCH]
    deck = [f"pulse receiver {name}", *core(header, netlist, [ROOT / "benches" / "models" / "channel.spice"]),
            *driver_lines(pattern, stop), *idle_sampler(), *ramp_offsets(points),
            *code_sources([(0.0, code)], supply),
            ".control", "set num_threads=1", "set wr_singlescale",
            "save " + " ".join(vectors), "option klu",
            f"tran 5p {stop:.4e} 0 25p",
            f"wrdata {name}.txt " + " ".join(vectors),
            ".endc", ".end"]
    run("\n".join(deck), folder, name)
    time, (positive, negative, high, low) = spice.read_table(Path(folder) / f"{name}.txt", 4)
    return boundaries, time, positive - negative, high - low


def latch_response(time, held, boundary, rising, lag):
    """Time at which the held output crosses zero towards the new bit, after the pulse of the bit starting at the
    boundary; None when the latch does not flip within one unit after the pulse's peak. The latch must hold the
    old state shortly before the pulse arrives."""
    sign = 1 if rising else -1
    start = boundary + lag - 0.3 * UNIT
    before = np.interp(start, time, held)
    if sign * before > -HELD_LEVEL:
        raise SearchMissed(f"the latch does not hold the old state before the pulse at {boundary:.4e} s "
                           f"({before * 1e3:.1f} mV)")
    inside = (time >= start) & (time <= boundary + lag + UNIT)
    index = np.flatnonzero(inside)
    flipped = np.flatnonzero(sign * held[index] > 0)
    if flipped.size == 0:
        return None
    after = index[flipped[0]]
    previous = after - 1
    fraction = held[previous] / (held[previous] - held[after])
    return float(time[previous] + fraction * (time[after] - time[previous]))


def set_limit(offsets, flipped):
    """Largest offset magnitude, among the trials, at which the pulse still set the latch, with every trial of
    smaller magnitude also setting it; the trial beyond it must have failed, so the limit is bracketed."""
    order = np.argsort(np.abs(offsets))
    offsets = np.asarray(offsets)[order]
    flipped = np.asarray(flipped)[order]
    if not flipped[0]:
        raise SearchMissed(f"the pulse does not set the latch even at {offsets[0] * 1e3:.1f} mV")
    if flipped.all():
        raise SearchMissed(f"the pulse still sets the latch at {offsets[-1] * 1e3:.1f} mV, the last trial")
    first_failure = int(np.argmin(flipped))
    if flipped[first_failure:].any():
        raise SearchMissed("the trials set, fail and set again: the set limit is not monotonic")
    return float(abs(offsets[first_failure - 1])), float(abs(offsets[first_failure]))


def inner_round(chosen, brackets):
    """Stretches and trials inside each bracket."""
    stretches, trials = [], []
    for kind in ("rise", "fall"):
        sign = -1 if kind == "rise" else 1
        low, high = brackets[kind]
        for fraction in INNER_TRIALS:
            magnitude = low + fraction * (high - low)
            trials.append((kind, magnitude))
            stretches.append(Stretch(chosen[f"weakest_{kind}"][0], sign * magnitude))
    return stretches, trials


def refine_limits(results, chosen, trial_round):
    """Brackets of the set limits after two rounds of trials inside them; trial_round(name, stretches, trials) runs
    one round and returns for each trial whether the pulse set the latch. With one round the set range could lie
    a quarter of its bracket, near 2 mV at ff, under the pulse's real limit."""
    for name in INNER_ROUNDS:
        brackets = {kind: set_limit(*results[kind]) for kind in results}
        stretches, trials = inner_round(chosen, brackets)
        flipped = trial_round(name, stretches, trials)
        if len(flipped) != len(trials):
            raise SearchMissed(f"the {name} round judged {len(flipped)} of {len(trials)} trials")
        for (kind, magnitude), verdict in zip(trials, flipped):
            results[kind][0].append(magnitude)
            results[kind][1].append(verdict)
    return {kind: set_limit(*results[kind]) for kind in results}


def predictor(codes, values):
    """Piecewise-linear threshold against code through the coarse measurements."""
    return lambda code: float(np.interp(code, codes, values))


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def measure(paths, folder, supply):
    header, netlist = paths

    # coarse thresholds and held states
    kick = COARSE_HALF + 0.1
    coarse = [Ramp(64, False, 0.0, COARSE_HALF, COARSE_TIME, kick)]
    coarse += [Ramp(code, True, 0.0, COARSE_HALF, COARSE_TIME, -kick) for code in COARSE_CODES]
    found, _ = run_ramps(paths, folder, "coarse", coarse, supply, FINE_STEP)
    down_coarse, ups_coarse = found[0], found[1:]
    predict = predictor(COARSE_CODES, ups_coarse)
    up_coarse = predict(64)
    span = up_coarse - down_coarse
    if span <= 0:
        raise SearchMissed(f"the coarse thresholds are crossed ({up_coarse * 1e3:.1f}, {down_coarse * 1e3:.1f} mV)")

    # calibration by the logic
    calibration = calibrate(paths, folder, supply)
    for name in ("trim_code", "code_up", "code_down"):
        print(f"{name} = {calibration[name]}")
    print(f"calibration_status = {calibration['status']}")
    if calibration["status"] != 0:
        raise SearchMissed(f"the calibration failed with status {calibration['status']}")
    trim = calibration["trim_code"]

    # fine thresholds
    def rising(code, half=FINE_HALF, duration=FINE_TIME):
        return Ramp(code, True, predict(code), half, duration, predict(code) - span - 0.03)

    def falling(code):
        return Ramp(code, False, predict(code) - span, FINE_HALF, FINE_TIME, predict(code) + 0.03)

    codes = sorted(set(step_codes(trim)) | {0, 127})
    fine = [rising(64), falling(64), rising(trim), falling(trim)]
    fine += [rising(code, STEP_HALF, STEP_TIME) for code in codes]
    found, record = run_ramps(paths, folder, "fine", fine, supply, FINE_STEP, held_code=trim)
    for name, value in held_figures(*record).items():
        figure(name, value)
    up, down, trim_up, trim_down = found[:4]
    ups = dict(zip(codes, found[4:]))
    figure("threshold_up_mv", up * 1e3)
    figure("threshold_down_mv", down * 1e3)
    figure("raw_offset_mv", (up + down) / 2 * 1e3)
    figure("half_hysteresis_mv", (up - down) / 2 * 1e3)
    figure("trim_threshold_up_mv", trim_up * 1e3)
    figure("trim_threshold_down_mv", trim_down * 1e3)
    residual = abs(trim_up + trim_down) / 2
    figure("offset_residual_mv", residual * 1e3)
    figure("offset_residual_lsb", residual_steps(trim_up, trim_down, ups[0], ups[127]), 3)
    upward, downward = scan_range(ups[0], trim_up, ups[127])
    figure("scan_range_up_mv", upward * 1e3)
    figure("scan_range_down_mv", downward * 1e3)
    figure("scan_range_mv", min(upward, downward) * 1e3)
    figure("scan_step_mv", largest_step(list(ups), list(ups.values())) * 1e3)
    figure("lsb_mv", (ups[0] - ups[127]) / 127 * 1e3)
    hold = min(trim_up, -trim_down)
    figure("hold_range_mv", hold * 1e3)

    # pulses through the channel
    bits = prbs.prbs(7, LAST_BIT + 3, PATTERN_SEED)
    peaks, lag = rank_pulses(header, netlist, folder, bits)
    rises = [peak for peak in peaks if bits[peak[0]]]
    falls = [peak for peak in peaks if not bits[peak[0]]]
    chosen = {"weakest_rise": min(rises, key=lambda peak: peak[1]), "strongest_rise": max(rises, key=lambda peak: peak[1]),
              "weakest_fall": min(falls, key=lambda peak: peak[1]), "strongest_fall": max(falls, key=lambda peak: peak[1])}
    print(f"weakest_rise_bit = {chosen['weakest_rise'][0]}")
    print(f"weakest_fall_bit = {chosen['weakest_fall'][0]}")

    # delays and set trials, first round
    predicted = {"rise": chosen["weakest_rise"][1] - trim_up, "fall": chosen["weakest_fall"][1] + trim_down}
    steps = {"rise": [], "fall": []}
    for kind in steps:
        if predicted[kind] <= 0:
            raise SearchMissed(f"the weakest {kind} pulse does not reach the threshold at the trim code")
        steps[kind] = [predicted[kind] * fraction for fraction in FIRST_TRIALS]
    stretches = [Stretch(chosen[name][0], 0.0) for name in chosen]
    trials = []
    for kind in ("rise", "fall"):
        sign = -1 if kind == "rise" else 1
        for magnitude in steps[kind]:
            trials.append((kind, magnitude))
            stretches.append(Stretch(chosen[f"weakest_{kind}"][0], sign * magnitude))
    boundaries, time, signal, held = run_stretches(paths, folder, "pulses", bits, stretches, trim, supply)

    delays, amplitudes = {}, {}
    for number, name in enumerate(chosen):
        rise = name.endswith("rise")
        crossing = latch_response(time, held, boundaries[number], rise, lag)
        if crossing is None:
            raise SearchMissed(f"the {name.replace('_', ' ')} pulse does not set the latch at zero offset")
        delays[name] = crossing - boundaries[number]
        window = (time >= boundaries[number]) & (time <= boundaries[number] + lag + UNIT / 2)
        amplitudes[name] = float(np.max((1 if rise else -1) * signal[window]))
    figure("weakest_pulse_rise_mv", amplitudes["weakest_rise"] * 1e3)
    figure("weakest_pulse_fall_mv", amplitudes["weakest_fall"] * 1e3)
    for name in chosen:
        figure(f"latch_delay_{name}_ps", delays[name] * 1e12)
    spread = max(delays["weakest_rise"] - delays["strongest_rise"], delays["weakest_fall"] - delays["strongest_fall"])
    figure("delay_spread_ps", spread * 1e12)

    results = {"rise": ([], []), "fall": ([], [])}
    for number, (kind, magnitude) in enumerate(trials, start=len(chosen)):
        flipped = latch_response(time, held, boundaries[number], kind == "rise", lag) is not None
        results[kind][0].append(magnitude)
        results[kind][1].append(flipped)

    def trial_round(name, stretches, trials):
        boundaries, time, signal, held = run_stretches(paths, folder, name, bits, stretches, trim, supply)
        return [latch_response(time, held, boundaries[number], kind == "rise", lag) is not None
                for number, (kind, _) in enumerate(trials)]

    brackets = refine_limits(results, chosen, trial_round)
    limits = {kind: brackets[kind][0] for kind in brackets}
    figure("set_range_rise_mv", limits["rise"] * 1e3)
    figure("set_range_fall_mv", limits["fall"] * 1e3)
    figure("set_fail_rise_mv", brackets["rise"][1] * 1e3)
    figure("set_fail_fall_mv", brackets["fall"][1] * 1e3)
    figure("pulse_margin_mv", min(hold, limits["rise"], limits["fall"]) * 1e3)


def main():
    header, netlist, folder = spice.corner_paths()
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("pulse_rx_bench: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        measure((header, netlist), folder, supply)
    except (SearchMissed, spice.SimulationError) as problem:
        print(f"pulse_rx_bench: {problem}", file=sys.stderr)
        return 1
    finally:
        for name, seconds in CPU.items():
            print(f"cpu_{name}_s = {seconds:.3g}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", usage.ru_utime + usage.ru_stime, 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
