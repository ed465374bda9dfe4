import argparse
import math
import os
import resource
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bits, prbs, spice, stimulus

UNIT = 500e-12
EDGE = 60e-12
SWING = 0.6
COMMON = 0.9
OFFSET_UNITS, OFFSET_LSBS, PHASE_UNITS = 15, 3, 63
ROOT = Path.cwd()

KEYS = ["corner", "step_dt", "step_response", "latch_up_v", "latch_down_v", "dac_lsb_v", "dac_unit_v", "latch_hold",
        "latch_hold_time_s", "latch_hold_window_s", "latch_output_delay_s", "latch_time_constant_s",
        "latch_overdrive_scale_v", "limiter_delay_s", "limiter_swing_v", "limiter_edge_s", "clock_codes",
        "clock_delay_s", "clkb_spacing_s", "sampler_aperture_s", "clock_delay_per_v", "latch_offset_per_v",
        "data_ripple_delay_per_v"]

STEP_DT = 5e-12
STEP_LENGTH = 4e-9
TRIM = 64
OVERDRIVES = [0.005, 0.01, 0.02, 0.04, 0.08, 0.16]
RIPPLE_OVERDRIVE = 0.04
SUPPLY_STEP = 0.03
CLOCK_CODES = [0, 16, 32, 48, 63]
RIPPLE_CODE = 32
RIPPLE_FREQUENCY = 100e6
FIRST_WINDOW = 8e-9
CODE_WINDOW = 7e-9
RIPPLE_WINDOW = 14e-9
SETTLED_EDGES = 3
SETTLED_STEP = 4e-12
PAD_SHARE = 0.42
PATH_LEAD = 24
PATH_TAIL = 4
FIT_SPACING = 2e-12
FIT_REACH = 0.5e-9
EDGE_LEVELS = (0.02, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 0.9, 0.98)
RAMP_SPAN = 0.08
RAMP_TIME = 240e-9
KICK = 0.1
HOLD_UNITS = 80
HOLD_SETTLE_UNITS = 2
HOLD_FRACTION = 0.25
DELAY_HOLDS = (3.5e-9, 7e-9)


def includes(header, netlist, lane=True):
    models = ROOT / "benches" / "models"
    lines = [f".include {header}", f".include {netlist}"]
    if lane:
        lines.append(f".include {ROOT / 'spice' / 'rx_lane.spice'}")
    lines += [f".include {models / 'channel.spice'}", f".include {models / 'pad.spice'}"]
    return "\n".join(lines)


def driver(name, pattern, stop, ground="vss_die", rail="vdd_die"):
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
              f"x{name}_pad_p {name}_p {rail} {ground} pad",
              f"x{name}_pad_n {name}_n {rail} {ground} pad"]
    return lines


def code_nets(offset_code, phase_code):
    units, lsb = divmod(offset_code, 8)
    offset = ["high" if index < units else "low" for index in range(OFFSET_UNITS)]
    offset += ["high" if lsb >> index & 1 else "low" for index in range(OFFSET_LSBS)]
    phase = ["high" if index < phase_code else "low" for index in range(PHASE_UNITS)]
    return offset, phase


def offset_levels(code):
    """Logic level of each of the 18 offset inputs at a code."""
    offset, _ = code_nets(code, 0)
    return [net == "high" for net in offset]


def control(stop, vectors, table, step=5e-12, limit=20e-12):
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale",
        "save " + " ".join(vectors),
        "option klu",
        f"tran {step:.4e} {stop:.4e} 0 {limit:.4e}",
        f"wrdata {table} " + " ".join(vectors),
        ".endc", ".end"])


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_VDD is not set to a number: run this bench through signoff sim or signoff run") from None


def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("SIGNOFF_CORNER is not set: run this bench through signoff sim or signoff run")
    return corner


def crossings(times, values, level, direction):
    """Times at which the waveform crosses the level, rising (+1) or falling (-1), interpolated."""
    values = np.asarray(values, dtype=float) - level
    if direction > 0:
        values = -values
    return bits.falling_edges(times, values, 0.0)


def first_crossing(times, values, level, direction, start, stop, what):
    found = crossings(times, values, level, direction)
    found = found[(found > start) & (found < stop)]
    if found.size == 0:
        sense = "rise" if direction > 0 else "fall"
        raise spice.SimulationError(f"{what} does not {sense} through {level:.4g} between {start:.4g} and {stop:.4g} s")
    return float(found[0])


def level_at(times, values, instant):
    return float(np.interp(instant, times, values))


# data path with the lane's loads

def data_path(offset_source, ramp=None):
    """Bias, term, front end, second limiter stage and both samplers, wire loads as in rx_lane.

    The samplers' clocks are held low, because running clocks cost most of the time steps of a slow ramp.

    offset_source gives the line that drives one offset input; ramp is the PWL of half the differential level put
    on vb_in_p and vb_in_n, which are tied to vb_in as in the lane without one.
    """
    front = " ".join(f"offset_unit{index}" for index in range(OFFSET_UNITS))
    front += " " + " ".join(f"offset_lsb{index}" for index in range(OFFSET_LSBS))
    lines = ["iref vdd iref 20u", "xbias iref nbias vb_in vdd 0 bias"]
    if ramp is None:
        inputs = "vb_in vb_in"
    else:
        inputs = "vb_in_p vb_in_n"
        lines += [f"vramp_p vb_in_p vb_in {ramp}", f"vramp_n vb_in vb_in_n {ramp}"]
    lines += ["xterm pad_p pad_n 0 term",
              f"xfront pad_p pad_n {inputs} {front} stage1_p stage1_n nbias vdd 0 pulse_frontend",
              "xstage2 stage1_p stage1_n data_p data_n nbias vdd 0 limiter_stage",
              "xsample_even 0 data_p data_n bit_even bit_even_b vdd 0 strongarm",
              "xsample_odd 0 data_p data_n bit_odd bit_odd_b vdd 0 strongarm",
              "cwire_nbias nbias 0 75f", "cwire_vb_in vb_in 0 15f",
              "cwire_pad_p pad_p 0 21f", "cwire_pad_n pad_n 0 21f",
              "cwire_front_p stage1_p 0 4f", "cwire_front_n stage1_n 0 4f",
              "cwire_stage1_p stage1_p 0 6f", "cwire_stage1_n stage1_n 0 6f",
              "cwire_data_p data_p 0 10f", "cwire_data_n data_n 0 10f",
              "cwire_bit_even bit_even 0 5f", "cwire_bit_odd bit_odd 0 5f"]
    for index in range(OFFSET_UNITS):
        lines.append(offset_source(f"offset_unit{index}", index))
    for index in range(OFFSET_LSBS):
        lines.append(offset_source(f"offset_lsb{index}", OFFSET_UNITS + index))
    return lines


def quiet_line():
    return ["vline_p line_p 0 dc 0.9", "vline_n line_n 0 dc 0.9",
            "rline_p line_p pad_p 50", "rline_n line_n pad_n 50"]


def line_sources():
    """The line's two sides through 50 ohm each, held at the common mode until a job steps them."""
    return [f"vline_p line_p 0 pwl(0 {COMMON} 1n {COMMON})", f"vline_n line_n 0 pwl(0 {COMMON} 1n {COMMON})",
            "rline_p line_p pad_p 50", "rline_n line_n pad_n 50"]


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def jobs_control(jobs, vectors):
    """One transient a job: alter the supply and offset sources, set the ramp and the line, run, write a table, free
    the plot."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "option klu"]
    for job in jobs:
        lines.append(f"alter vsupply dc = {job['supply']:.6f}")
        for index, high in enumerate(offset_levels(job["code"])):
            lines.append(f"alter voffset{index} dc = {job['supply'] if high else 0.0:.6f}")
        half = " ".join(f"{time:.6e} {value:.6e}" for time, value in job["ramp"])
        lines.append(f"alter @vramp_p[pwl] = [ {half} ]")
        lines.append(f"alter @vramp_n[pwl] = [ {half} ]")
        for side, sign in (("p", 1), ("n", -1)):
            points = " ".join(f"{time:.6e} {COMMON + sign * value:.6e}" for time, value in job["line"])
            lines.append(f"alter @vline_{side}[pwl] = [ {points} ]")
        lines.append("save " + " ".join(vectors))
        lines.append(f"tran {job['step']:.4e} {job['stop']:.4e} 0 {job['limit']:.4e}")
        lines.append(f"wrdata {job['table']} " + " ".join(vectors))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def latch_deck(paths, jobs, vectors, title):
    header, netlist = paths
    deck = [title, includes(header, netlist, lane=False), "vsupply vdd 0 {vdd}",
            *data_path(lambda net, index: f"voffset{index} {net} 0 dc 0", "pwl(0 0 1n 0)"), *line_sources(),
            jobs_control(jobs, vectors)]
    return "\n".join(deck)


# thresholds by slow ramps

def threshold_ramp(hold=None):
    """Half-level PWL and its events: kick low, ramp up, kick high, ramp down (differential volts and seconds).

    With hold, the ramps are followed by a kick low and a kick high, each left at zero input for hold seconds, so that
    the thresholds read as without it."""
    span = RAMP_SPAN
    events = {}
    points = [(0, -KICK), (2e-9, -KICK), (3e-9, 0.0), (10e-9, 0.0), (11e-9, -span)]
    start = 12e-9
    points += [(start, -span), (start + RAMP_TIME, span)]
    events["up"] = (start, start + RAMP_TIME)
    base = start + RAMP_TIME
    points += [(base + 1e-9, KICK), (base + 3e-9, KICK), (base + 4e-9, 0.0), (base + 11e-9, 0.0), (base + 12e-9, span)]
    start = base + 13e-9
    points += [(start, span), (start + RAMP_TIME, -span)]
    events["down"] = (start, start + RAMP_TIME)
    events["stop"] = start + RAMP_TIME
    if hold is not None:
        for name, state in (("hold_low", -1), ("hold_high", +1)):
            base = events["stop"]
            points += [(base + 1e-9, state * KICK), (base + 3e-9, state * KICK), (base + 4e-9, 0.0),
                       (base + 4e-9 + hold, 0.0)]
            events[name] = (base + 3e-9, base + 4e-9 + hold)
            events["stop"] = base + 4e-9 + hold
    return [(time, level / 2) for time, level in points], events


def read_thresholds(times, held, level, events):
    """Up and down thresholds: the input at the latch's zero crossing in each ramp."""
    start, stop = events["up"]
    if level_at(times, held, start) >= 0:
        raise spice.SimulationError("the latch is not at 0 when the up ramp starts")
    up = level_at(times, level, first_crossing(times, held, 0.0, +1, start, stop, "the latch output"))
    start, stop = events["down"]
    if level_at(times, held, start) <= 0:
        raise spice.SimulationError("the latch is not at 1 when the down ramp starts")
    down = level_at(times, level, first_crossing(times, held, 0.0, -1, start, stop, "the latch output"))
    if not up > down:
        raise spice.SimulationError(f"the up threshold {up:.4g} V is not above the down threshold {down:.4g} V")
    return up, down


def read_hold(times, held, level, events, window=HOLD_UNITS * UNIT, settle=HOLD_SETTLE_UNITS * UNIT):
    """How long each state survives at zero input, and the window over which that was read.

    The time runs from the instant the input, coming back from the kick, reaches zero. A state is lost when the latch
    output first falls below HOLD_FRACTION of its value settle seconds later, once the load has let go of the kick;
    a state that stays above it through the window is given the window's length."""
    lasted = []
    for name, state in (("hold_low", -1), ("hold_high", +1)):
        first, last = events[name]
        start = first_crossing(times, level, state * KICK / 100, -state, first, last, "the latch input")
        if start + window > last:
            raise spice.SimulationError(f"the record at zero input ends {(start + window - last) * 1e9:.3g} ns "
                                        f"before the hold window")
        settled = state * level_at(times, held, start + settle)
        if not settled > 0:
            raise spice.SimulationError(f"the kick to {state:+d} leaves the latch output at {state * settled:.4g} V")
        lost = crossings(times, state * held, HOLD_FRACTION * settled, -1)
        lost = lost[(lost > start + settle) & (lost <= start + window)]
        lasted.append(float(lost[0] - start) if lost.size else window)
    return min(lasted), window


def dac_steps(middle):
    """Threshold shift per LSB and per unit from the thresholds' midpoints at codes 64, 71 and 72."""
    lsb = (middle[TRIM] - middle[TRIM + 7]) / 7
    unit = middle[TRIM] - middle[TRIM + 8]
    if not (lsb > 0 and unit > 0):
        raise spice.SimulationError(f"a higher offset code does not lower the thresholds (lsb {lsb:.4g} V, unit {unit:.4g} V)")
    return lsb, unit


def slope(low, high, step):
    return (high - low) / (2 * step)


# latch and limiter delays by steps

class NotSettled(spice.SimulationError):
    pass


def delay_ramp(thresholds, overdrives, hold=DELAY_HOLDS[0]):
    """Half-level PWL for a step to each overdrive, rising from the middle of the hysteresis, then falling, each held
    for hold."""
    up, down = thresholds
    middle = (up + down) / 2
    points, segments = [(0, middle)], []
    time = 0.0
    for overdrive in overdrives:
        for direction in (+1, -1):
            kick = down - 0.05 if direction > 0 else up + 0.05
            target = up + overdrive if direction > 0 else down - overdrive
            points += [(time + 0.1e-9, kick), (time + 1.0e-9, kick), (time + 1.2e-9, middle), (time + 2.5e-9, middle)]
            step = time + 2.5e-9
            points += [(step + 20e-12, target), (step + hold, target)]
            segments.append({"overdrive": overdrive, "direction": direction, "step": step, "end": step + hold,
                             "threshold": up if direction > 0 else down})
            time = step + hold
    return [(instant, level / 2) for instant, level in points], segments


def pad_drive(ramp):
    """The line's half-level for the same steps at the latch input: the pad carries the edge through the coupler at
    once, while vb_in holds the level after it."""
    return [(instant, level / PAD_SHARE) for instant, level in ramp]


def read_delays(times, level, latch, limiter, segments):
    """Latch flip, limiter delay (latch zero to limiter zero), path delay (input through its threshold to limiter
    zero), settled swing and 20-80 % edge per segment."""
    results = []
    for segment in segments:
        direction, step, end = segment["direction"], segment["step"], segment["end"]
        if np.sign(level_at(times, latch, step)) != -direction:
            raise spice.SimulationError(f"the latch is in the wrong state before the step at {step:.4g} s")
        cross = first_crossing(times, level, segment["threshold"], direction, step, end, "the latch input")
        latch_zero = first_crossing(times, latch, 0.0, direction, step, end, "the latch output")
        limiter_zero = first_crossing(times, limiter, 0.0, direction, step, end, "the limiter output")
        settled = (times > end - 0.5e-9) & (times < end)
        swing = float(np.median(direction * limiter[settled]))
        if not swing > 0 or np.ptp(limiter[settled]) > 0.1 * swing:
            raise NotSettled(f"the limiter output does not settle on the new state by {end:.4g} s")
        early = crossings(times, limiter, -0.6 * direction * swing, direction)
        early = early[(early > step) & (early < limiter_zero)]
        if early.size == 0:
            raise spice.SimulationError(f"the limiter output does not leave its old state before its zero crossing "
                                        f"at {limiter_zero:.4g} s")
        late = first_crossing(times, limiter, 0.6 * direction * swing, direction, limiter_zero, end,
                              "the limiter output")
        results.append({"overdrive": segment["overdrive"], "direction": direction, "step": step, "flip": latch_zero,
                        "limiter": limiter_zero - latch_zero, "path": limiter_zero - cross, "swing": swing,
                        "edge": late - early[-1]})
    return results


# step response at the latch input

def step_pattern():
    """Four ones, eight zeros, ten ones, ten zeros; the rising and falling transitions at 6 and 11 ns."""
    pattern = np.array([1] * 4 + [0] * 8 + [1] * 10 + [0] * 10, dtype=np.uint8)
    return pattern, 12 * UNIT, 22 * UNIT


def step_response(times, level, rise, fall, dt=STEP_DT, length=STEP_LENGTH):
    """Response to a -1 to +1 transition, each transition less its level before, the falling one negated, averaged."""
    grid = np.arange(0.0, length + dt / 2, dt)
    if rise + length > times[-1] or fall + length > times[-1] or min(rise, fall) < times[0]:
        raise spice.SimulationError("the step record is shorter than the step response")
    rising = np.interp(rise + grid, times, level) - level_at(times, level, rise)
    falling = np.interp(fall + grid, times, level) - level_at(times, level, fall)
    response = (rising - falling) / 2
    peak = float(np.max(np.abs(response)))
    if not peak > 0 or response[np.argmax(np.abs(response))] < 0:
        raise spice.SimulationError("the step response at the latch input has no positive peak")
    return response


# data path latency over one PRBS7 period

def path_pattern():
    """PRBS7 with a lead of PATH_LEAD bits before the judged period and a tail after it."""
    return prbs.prbs(7, PATH_LEAD + 127 + PATH_TAIL)


def transitions(pattern, first, last):
    """Bit boundary and direction (+1 rising) of every transition from bit first to bit last, excluded."""
    pattern = np.asarray(pattern, dtype=int)
    bits = np.flatnonzero(np.diff(pattern) != 0) + 1
    bits = bits[(bits >= first) & (bits < last)]
    return bits * UNIT, np.where(pattern[bits] > 0, 1, -1)


def match_crossings(boundaries, directions, times, wave, unit=UNIT):
    """The zero crossing of the wave that each transition causes, in order.

    Each crossing of the first transition's direction within six units after it gives a trial latency. A trial is
    kept when every transition then finds exactly one crossing of its direction within half a unit of its boundary
    plus that latency, and no other crossing lies between the first and the last found; exactly one trial must be
    kept."""
    rising = crossings(times, wave, 0.0, +1)
    falling = crossings(times, wave, 0.0, -1)
    both = np.sort(np.concatenate([rising, falling]))
    first = rising if directions[0] > 0 else falling
    trials = first[(first > boundaries[0]) & (first < boundaries[0] + 6 * unit)]
    kept = []
    for trial in trials:
        latency = trial - boundaries[0]
        found = []
        for boundary, direction in zip(boundaries, directions):
            pool = rising if direction > 0 else falling
            near = pool[np.abs(pool - boundary - latency) < unit / 2]
            if near.size != 1:
                break
            found.append(float(near[0]))
        else:
            between = np.count_nonzero((both >= found[0]) & (both <= found[-1]))
            if between == len(found) and np.all(np.diff(found) > 0):
                kept.append(found)
    if len(kept) != 1:
        raise spice.SimulationError(f"the crossings after {len(boundaries)} transitions from {boundaries[0]:.4g} s "
                                    f"fit {len(kept)} latencies, not one")
    return np.array(kept[0])


def circular_mean(instants, period=UNIT):
    turn = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(instants) / period)))
    return float(np.mod(turn * period / (2 * np.pi), period))


def read_path(times, latch, data_p, data_n, pattern):
    """Latch flips and sampler-input crossings of the judged transitions (and of the one before them, for the
    latch), their latencies from the driver's bit boundary, the limiter delay and the data's common mode."""
    boundaries, directions = transitions(pattern, PATH_LEAD // 2, PATH_LEAD + 127)
    judged = boundaries >= PATH_LEAD * UNIT
    if np.count_nonzero(~judged) == 0:
        raise spice.SimulationError("no transition precedes the judged period")
    data = data_p - data_n
    flips = match_crossings(boundaries, directions, times, latch)
    arrivals = match_crossings(boundaries, directions, times, data)
    latency = arrivals[judged] - boundaries[judged]
    limiter = arrivals[judged] - flips[judged]
    if np.any(limiter <= 0):
        raise spice.SimulationError("the sampler input crosses before the latch output")
    after = times > boundaries[judged][0]
    return {"boundaries": boundaries[judged], "directions": directions[judged], "latency": latency,
            "flips": list(zip(flips[~judged][-1:].tolist() + flips[judged].tolist(),
                              directions[~judged][-1:].tolist() + directions[judged].tolist())),
            "limiter_delay_s": float(np.mean(limiter)), "crossing": circular_mean(arrivals[judged]),
            "common": float(np.mean((data_p[after] + data_n[after]) / 2))}


def model_input(response, dt, pattern, grid, points=20):
    """The latch input as the model forms it: the step response superposed over the pattern's transitions at 20
    points a bit, linear between them."""
    samples = np.arange(len(pattern) * points) * UNIT / points
    taps = np.arange(len(response)) * dt
    level = np.zeros_like(samples)
    changes = np.diff(np.asarray(pattern, dtype=int))
    for bit in np.flatnonzero(changes) + 1:
        level += changes[bit - 1] * np.interp(samples - bit * UNIT, taps, response, left=0.0, right=response[-1])
    return np.interp(grid, samples, level)


# latch regeneration fitted to the flips

def flip_events(times, level, flips, thresholds, start):
    """Each latch flip (instant, direction), in order after start, as the model latch meets it: a grid from just
    before the overdrive on the threshold ahead turns positive after the flip before, to FIT_REACH past the flip or
    to the next flip; the overdrive on it; the flip instant."""
    up, down = thresholds
    events = []
    for number, (instant, direction) in enumerate(flips):
        previous = flips[number - 1][0] if number else start
        following = flips[number + 1][0] if number + 1 < len(flips) else instant + FIT_REACH
        grid = np.arange(previous, min(following, instant + FIT_REACH), FIT_SPACING)
        value = np.interp(grid, times, level)
        overdrive = value - up if direction > 0 else down - value
        positive = np.flatnonzero(overdrive[grid < instant] > 0)
        if positive.size == 0:
            raise spice.SimulationError(f"the latch flips at {instant:.4g} s before its input passes the threshold")
        first = max(positive[0] - 1, 0)
        events.append((grid[first:], overdrive[first:], instant))
    return events


def regeneration_peaks(events, taus):
    """Running peak of z = a y over each event for each time constant, with dz/dt = (z + u) / tau solved exactly for
    u linear between grid points and z held at 0 from below, as pulse_rx.sv integrates y."""
    length = max(len(grid) for grid, _, _ in events)
    drive = np.full((len(events), length), -1.0)
    for number, (grid, overdrive, _) in enumerate(events):
        drive[number, :len(grid)] = overdrive
    taus = np.asarray(taus, dtype=float)
    growth = np.exp(FIT_SPACING / taus) - 1.0
    ramp = taus / FIT_SPACING * (growth - FIT_SPACING / taus)
    state = np.zeros((len(events), len(taus)))
    peaks = np.zeros((len(events), len(taus), length))
    for step in range(1, length):
        before, after = drive[:, step - 1, None], drive[:, step, None]
        grown = state * (growth + 1.0) + before * growth + (after - before) * ramp
        rest = (state <= 0) & (before <= 0) & (after <= 0)
        state = np.where(rest, 0.0, np.maximum(grown, 0.0))
        peaks[:, :, step] = np.maximum(peaks[:, :, step - 1], state)
    return peaks


def model_flips(events, peaks, scales):
    """Instant at which each event's running peak reaches each overdrive scale a, or nan within the event."""
    flips = np.full((len(events), len(scales)), np.nan)
    for number, (grid, _, _) in enumerate(events):
        peak = peaks[number, :len(grid)]
        index = np.searchsorted(peak, scales)
        inside = (index > 0) & (index < len(grid))
        index = np.clip(index, 1, len(grid) - 1)
        low, high = peak[index - 1], peak[index]
        share = np.clip((scales - low) / np.where(high > low, high - low, 1.0), 0.0, 1.0)
        flips[number] = np.where(inside, grid[0] + (index - 1 + share) * FIT_SPACING, np.nan)
    return flips


def fit_search(events, weights, taus, scales):
    peaks = regeneration_peaks(events, taus)
    targets = np.array([instant for _, _, instant in events])[:, None]
    best = (np.inf, None, None, None)
    for column, tau in enumerate(taus):
        residual = targets - model_flips(events, peaks[:, column], scales)
        complete = ~np.isnan(residual).any(axis=0)
        residual = np.nan_to_num(residual)
        delay = np.maximum(weights @ residual, 0.0)
        error = np.sqrt(weights @ (residual - delay) ** 2)
        error[~complete] = np.inf
        pick = int(np.argmin(error))
        if error[pick] < best[0]:
            best = (float(error[pick]), float(delay[pick]), float(tau), float(scales[pick]))
    return best


def fit_regeneration(events):
    """Output delay t0, time constant tau and overdrive scale a of the model latch that place its flips on the
    recorded ones, by least squares in the delay relative to the time that the overdrive was positive; a coarse grid
    of tau and a, then a fine one around its best."""
    if len(events) < 3:
        raise spice.SimulationError(f"{len(events)} latch flips are too few to fit the model latch to")
    spans = np.array([instant - grid[0] for grid, _, instant in events])
    weights = spans ** -2.0
    weights /= weights.sum()
    error, delay, tau, scale = fit_search(events, weights, 10e-12 * 10 ** (np.arange(61) / 20),
                                          1e-4 * 10 ** (np.arange(321) / 80))
    if tau is None:
        raise spice.SimulationError("no regenerative latch of the model flips on every recorded flip")
    error, delay, tau, scale = fit_search(events, weights, tau * 10 ** (np.arange(-10, 11) / 200),
                                          scale * 10 ** (np.arange(-20, 21) / 800))
    flips = model_flips(events, regeneration_peaks(events, [tau])[:, 0], np.array([scale]))[:, 0]
    residual = flips + delay - np.array([instant for _, _, instant in events])
    return {"latch_output_delay_s": delay, "latch_time_constant_s": tau, "latch_overdrive_scale_v": scale,
            "residual": residual}


def centred_delay(delay, early_error, late_error):
    """The latch's output delay moved so that the model's errors at the earliest and the latest crossing are equal
    and opposite, because training centres the eye between its edges, not on the mean crossing; never below 0."""
    return max(0.0, delay - (early_error + late_error) / 2)


# clock path with the lane's loads

def clock_windows():
    """(code, ripple amplitude, start, end) of each window: every code on a quiet supply, the ripple code last, then
    the ripple code with a sine on the supply, so that the sine starts with no code step."""
    order = [code for code in CLOCK_CODES if code != RIPPLE_CODE] + [RIPPLE_CODE]
    windows, time = [], 0.0
    for number, code in enumerate(order):
        length = FIRST_WINDOW if number == 0 else CODE_WINDOW
        windows.append((code, 0.0, time, time + length))
        time += length
    windows.append((RIPPLE_CODE, SUPPLY_STEP, time, time + RIPPLE_WINDOW))
    return windows


def unit_sources(windows, volts):
    """One PWL source for each group of phase units that switch alike, through 1 kohm as in the lane."""
    groups, phase = {}, []
    for index in range(PHASE_UNITS):
        levels = tuple(index < code for code, _, _, _ in windows)
        name = groups.setdefault(levels, f"phase_group{len(groups)}")
        phase.append(name)
    lines = []
    for levels, name in groups.items():
        points = [(0.0, volts if levels[0] else 0.0)]
        for (code, _, start, _), high, previous in zip(windows[1:], levels[1:], levels[:-1]):
            if high != previous:
                points += [(start, volts if previous else 0.0), (start + 0.1e-9, volts if high else 0.0)]
        points.append((windows[-1][3], volts if levels[-1] else 0.0))
        lines += [f"v{name} {name}_source 0 {pwl_text(points)}", f"r{name} {name}_source {name} 1k"]
    return lines, phase


def clock_deck(paths, windows, volts, table):
    header, netlist = paths
    stop = windows[-1][3]
    count = int(math.ceil(stop / UNIT))
    _, amplitude, start, _ = windows[-1]
    sources, phase = unit_sources(windows, volts)
    words = " ".join(f"w{index}" for index in range(8))
    deck = ["clock path characterisation", includes(header, netlist, lane=False),
            "vsupply supply_base 0 {vdd}",
            f"vripple vdd supply_base sin(0 {amplitude:.4e} {RIPPLE_FREQUENCY:.4e} {start:.4e})",
            *driver("clock", stimulus.clock_bits(count), stop, ground="0", rail="vdd"),
            "iref vdd iref 20u", "xbias iref nbias vb_in vdd 0 bias",
            "xclk_term clock_p clock_n 0 term",
            "xclk_rx clock_p clock_n fwd_p fwd_n nbias vdd 0 clk_rx",
            "xdelay fwd_p fwd_n delayed_p delayed_n " + " ".join(phase) + " nbias vdd 0 delay_line",
            "xclk_drv delayed_p delayed_n count0 clk clkb clk250 vdd 0 clk_drv",
            "vdata_p data_p 0 dc 1.25", "vdata_n data_n 0 dc 1.15",
            "xsample_even clk data_p data_n bit_even bit_even_b vdd 0 strongarm",
            "xsample_odd clkb data_p data_n bit_odd bit_odd_b vdd 0 strongarm",
            "vsync sync_source 0 pwl(0 0 0.1n 0 0.2n {vdd} 2n {vdd} 2.1n 0)", "rsync sync_source div_sync 1k",
            "xdiv_even clk 0 count_odd0 count_odd1 count0 count1 vdd 0 div4",
            "xdiv_odd clkb div_sync count0 count1 count_odd0 count_odd1 vdd 0 div4",
            "xdeser_even clk bit_even count0 count1 w0 w1 w2 w3 vdd 0 deser4",
            "xdeser_odd clkb bit_odd count_odd0 count_odd1 w4 w5 w6 w7 vdd 0 deser4",
            *(f"cload_{net} {net} 0 10f" for net in words.split()),
            "cload_clk250 clk250 0 50f", "cwire_nbias nbias 0 75f",
            "cwire_clk clk 0 20f", "cwire_clkb clkb 0 20f", "cwire_count0 count0 0 10f", "cwire_count1 count1 0 8f",
            "cwire_count_odd0 count_odd0 0 12f", "cwire_count_odd1 count_odd1 0 8f",
            "cwire_clk_pad_p clock_p 0 21f", "cwire_clk_pad_n clock_n 0 21f",
            "cwire_fwd_p fwd_p 0 5f", "cwire_fwd_n fwd_n 0 5f", "cwire_delayed_p delayed_p 0 5f",
            "cwire_delayed_n delayed_n 0 5f",
            *sources,
            control(stop, ["v(clk)", "v(clkb)", "v(vdd)"], table, limit=20e-12)]
    return "\n".join(deck)


def settled_edges(edges, period=1e-9, step=SETTLED_STEP):
    """The edges at the end of a window, counted back from the last, whose phase moves by no more than the step from
    one edge to the next."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        return edges
    phases = np.angle(np.exp(2j * np.pi * (edges - edges[-1]) / period)) * period / (2 * np.pi)
    first = edges.size - 1
    while first > 0 and abs(phases[first] - phases[first - 1]) <= step:
        first -= 1
    return edges[first:]


def window_delays(times, clock, clockb, rail, windows, period=1e-9):
    """Delay of clk's rising edges modulo the period, clkb's spacing after clk, and the settling time, from the
    settled edges at the end of each window.

    An edge that was in the line when the code stepped comes out with the old delay or a mixed one, so only the edges
    whose phase has stopped moving are read, and a window with fewer than SETTLED_EDGES of them fails. The settling time
    is the longest wait from a code step to the first settled edge; the first window, which starts with the bias,
    is left out of it."""
    middle = rail / 2
    rising = crossings(times, clock - middle, 0.0, +1)
    rising_b = crossings(times, clockb - middle, 0.0, +1)
    delays, spacings, settle = [], [], 0.0
    for code, _, start, end in windows:
        edges = settled_edges(rising[(rising > start) & (rising < end)], period)
        edges_b = settled_edges(rising_b[(rising_b > start) & (rising_b < end)], period)
        if min(edges.size, edges_b.size) < SETTLED_EDGES:
            raise spice.SimulationError(f"clk or clkb has {min(edges.size, edges_b.size)} settled rising edges in the "
                                        f"window of code {code}, fewer than {SETTLED_EDGES}")
        if np.any(np.abs(np.diff(edges) - period) > 0.1 * period):
            raise spice.SimulationError(f"clk does not keep its {period * 1e9:.0f} ns period at code {code}")
        delay = circular_mean(edges, period)
        delays.append(delay)
        spacings.append(float(np.mod(circular_mean(edges_b, period) - delay, period)))
        if start > windows[0][2]:
            settle = max(settle, float(max(edges[0], edges_b[0]) - start))
    return delays, spacings, settle


def unwrap_delays(delays, period=1e-9):
    """Delays in code order placed on one increasing branch; the first lies within one period."""
    delays = np.mod(np.asarray(delays, dtype=float), period)
    return np.unwrap(delays, period=period)


def ripple_sensitivity(times, clock, rail, window, nominal, settle, period=1e-9):
    """Delay change per volt of a sine on the supply: the sine's amplitude in clk's edge delays over its own
    amplitude, signed by the in-phase part.

    Edges within the settling time of the quiet windows after the sine starts are skipped, because they were in the
    line before it."""
    _, amplitude, start, end = window
    middle = rail / 2
    edges = crossings(times, clock - middle, 0.0, +1)
    edges = edges[(edges > start + settle) & (edges < end)]
    if len(edges) < 8 or np.any(np.abs(np.diff(edges) - period) > 0.2 * period):
        raise spice.SimulationError(f"clk does not keep its period under the supply sine ({len(edges)} edges)")
    delays = nominal + np.angle(np.exp(2j * np.pi * (np.mod(edges, period) - nominal) / period)) * period / (2 * np.pi)
    turn = 2 * np.pi * RIPPLE_FREQUENCY * (edges - start)
    basis = np.column_stack([np.ones_like(turn), np.sin(turn), np.cos(turn)])
    (_, inphase, quadrature), *_ = np.linalg.lstsq(basis, delays, rcond=None)
    return float(np.copysign(np.hypot(inphase, quadrature), inphase) / amplitude)


def edge_shape(times, clock, rail, window, levels=EDGE_LEVELS):
    """clk's last whole period in the window: the instants at which its rising and its falling edge pass each level
    (a fraction of the rail), relative to the rising mid-rail crossing."""
    _, _, start, end = window
    fraction = clock / rail
    rises = crossings(times, fraction, 0.5, +1)
    falls = crossings(times, fraction, 0.5, -1)
    rises = rises[(rises > start) & (rises < end)]
    if rises.size < 3:
        raise spice.SimulationError(f"clk has too few rising edges to take its shape from between {start:.4g} and "
                                    f"{end:.4g} s")
    before, middle, after = rises[-3], rises[-2], rises[-1]
    down = falls[(falls > middle) & (falls < after)]
    last_down = falls[(falls > before) & (falls < middle)]
    if down.size != 1 or last_down.size != 1:
        raise spice.SimulationError("clk does not fall once between two rising edges")
    rising, falling = [], []
    for level in levels:
        up = crossings(times, fraction, level, +1)
        up = up[(up > last_down[0]) & (up < down[0])]
        fall = crossings(times, fraction, level, -1)
        fall = fall[(fall > middle) & (fall < after)]
        if up.size == 0 or fall.size == 0:
            raise spice.SimulationError(f"clk does not pass {level:.2f} of the rail on both edges")
        rising.append(up[-1] if level < 0.5 else up[0])
        falling.append(fall[-1] if level > 0.5 else fall[0])
    rising, falling = np.array(rising) - middle, np.array(falling) - middle
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) >= 0):
        raise spice.SimulationError("clk's edges do not pass the levels in order")
    return {"levels": np.asarray(levels, dtype=float), "rising": rising, "falling": falling}


# sampler aperture

def aperture_plan(offsets, period=1e-9, first=2e-9):
    """Clock rising edges once a period, data toggling at each edge plus its offset."""
    edges = first + period * np.arange(len(offsets))
    return edges, edges + np.asarray(offsets)


def clock_replay(edges, shape, volts, stop):
    """clk as a PWL that repeats the clock path's own edges at each planned mid-rail crossing; the outermost levels
    are taken as the rails."""
    values = shape["levels"].copy()
    values[0], values[-1] = 0.0, 1.0
    rising = list(zip(shape["rising"], values))
    falling = sorted(zip(shape["falling"], values))
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge + offset, value * volts) for offset, value in rising + falling]
    points.append((stop, 0.0))
    if np.any(np.diff([time for time, _ in points]) <= 0):
        raise spice.SimulationError("the clock's edges overlap at the aperture deck's clock period")
    return points


def aperture_deck(paths, offsets, shape, data, volts, table):
    """data is the sampler input's common mode, settled swing and 20-80 % edge; each data edge is linear."""
    header, netlist = paths
    common, swing, edge = data
    edges, changes = aperture_plan(offsets)
    stop = edges[-1] + 1e-9
    level = -swing
    wave = [(0.0, level)]
    ramp = edge / 0.6
    for change in changes:
        wave += [(change - ramp / 2, level), (change + ramp / 2, -level)]
        level = -level
    wave.append((stop, level))
    deck = ["sampler aperture", includes(header, netlist, lane=False), "vsupply vdd 0 {vdd}",
            f"vclock clk 0 {pwl_text(clock_replay(edges, shape, volts, stop))}",
            f"vdata_p data_p 0 {pwl_text([(time, common + value / 2) for time, value in wave])}",
            f"vdata_n data_n 0 {pwl_text([(time, common - value / 2) for time, value in wave])}",
            "xsample clk data_p data_n q qb vdd 0 strongarm",
            "xflop q clk flop flop_b vdd 0 dff",
            "cwire_clk clk 0 20f", "cwire_q q 0 5f",
            control(stop, ["v(clk)", "v(q)", "v(qb)", "v(data_p)", "v(data_n)"], table, limit=20e-12)]
    return "\n".join(deck)


def read_aperture(times, clock, q, qb, data, volts, period=1e-9):
    """Sampling instant after clk's rising mid-rail crossing: the split of the offsets of the data's zero crossings
    that best separates the decisions that took the new level from those that kept the old. A decision is read
    where clk falls through mid-rail, as the set-reset latch holds it from there to the next rising edge."""
    rises = crossings(times, clock, volts / 2, +1)
    falls = crossings(times, clock, volts / 2, -1)
    upward, downward = crossings(times, data, 0.0, +1), crossings(times, data, 0.0, -1)
    changes = np.concatenate([upward, downward])
    directions = np.concatenate([np.ones(upward.size), -np.ones(downward.size)])
    if rises.size < 4:
        raise spice.SimulationError(f"the aperture record has {rises.size} clock edges")
    offsets, took_new = [], []
    for rise in rises:
        nearest = int(np.argmin(np.abs(changes - rise))) if changes.size else -1
        after = falls[falls > rise]
        if nearest < 0 or abs(changes[nearest] - rise) > period / 2 or after.size == 0:
            raise spice.SimulationError(f"the clock edge at {rise:.4g} s has no data change or no falling edge")
        decision = level_at(times, q - qb, after[0])
        if abs(decision) < volts / 2:
            raise spice.SimulationError(f"the sampler made no decision after the clock edge at {rise:.4g} s")
        offsets.append(changes[nearest] - rise)
        took_new.append(np.sign(decision) == directions[nearest])
    return aperture_split(np.asarray(offsets), np.asarray(took_new))


def aperture_split(offsets, took_new):
    """The instant that best splits data changes before it (sample takes the new level) from those after it."""
    order = np.argsort(offsets)
    offsets, took_new = offsets[order], took_new[order]
    if took_new.all() or not took_new.any():
        raise spice.SimulationError("the data offsets do not span the sampler's aperture")
    best, split = None, None
    for index in range(1, len(offsets)):
        wrong = np.count_nonzero(~took_new[:index]) + np.count_nonzero(took_new[index:])
        if best is None or wrong < best:
            best, split = wrong, index
    if best > 2:
        raise spice.SimulationError(f"the sampler's decisions change {best} times across its aperture")
    return float((offsets[split - 1] + offsets[split]) / 2)


# parameter file

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple, np.ndarray)):
        return " ".join(format_value(item) for item in value)
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6e}"


def write_params(path, params, comment):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"the parameters lack {', '.join(missing)}")
    for key in KEYS[1:]:
        values = np.atleast_1d(np.asarray(params[key], dtype=float))
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"parameter {key} is not a finite number")
    lines = [f"# {comment}"] + [f"{key} {format_value(params[key])}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters by key: the corner as text, every other key as a list of floats; a missing or garbled key fails."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        key, values = text[0], text[1:]
        if not values:
            raise ValueError(f"{path}:{number}: {key} has no value")
        if key == "corner":
            params[key] = values[0]
            continue
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ValueError(f"{path}:{number}: {key} is not numeric") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"{path}:{number}: {key} is not finite")
        params[key] = numbers
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return params


# the whole characterisation

def latch_jobs(prefix, ramp, stop, step, limit, cases, first=0):
    jobs = []
    for number, (code, supply) in enumerate(cases, first):
        jobs.append({"code": code, "supply": supply, "ramp": ramp, "line": [(0.0, 0.0), (stop, 0.0)], "stop": stop,
                     "step": step, "limit": limit, "table": f"{prefix}{number}.txt"})
    return jobs


def measure_delays(paths, folder, volts, thresholds, hold):
    """Latch and limiter delays at the nominal supply over every overdrive, and at both supply steps at one."""
    vectors = ["v(xfront.in_p)", "v(xfront.in_n)", "v(xfront.latch_p)", "v(xfront.latch_n)",
               "v(data_p)", "v(data_n)"]
    jobs, plans = [], []
    for number, (supply, overdrives) in enumerate([(volts, OVERDRIVES), (volts + SUPPLY_STEP, [RIPPLE_OVERDRIVE]),
                                                   (volts - SUPPLY_STEP, [RIPPLE_OVERDRIVE])]):
        ramp, segments = delay_ramp(thresholds[supply], overdrives, hold)
        jobs.append({"code": TRIM, "supply": supply, "ramp": ramp, "line": pad_drive(ramp),
                     "stop": segments[-1]["end"], "step": 2e-12, "limit": 10e-12, "table": f"delays{number}.txt"})
        plans.append(segments)
    spice.run(latch_deck(paths, jobs, vectors, "latch and limiter delays"), folder, "delays")
    results, steps = [], []
    for job, segments in zip(jobs, plans):
        times, columns = spice.read_table(folder / job["table"], len(vectors))
        waves = dict(zip(vectors, columns))
        level = waves["v(xfront.in_p)"] - waves["v(xfront.in_n)"]
        latch = waves["v(xfront.latch_p)"] - waves["v(xfront.latch_n)"]
        limiter = waves["v(data_p)"] - waves["v(data_n)"]
        results.append(read_delays(times, level, latch, limiter, segments))
        if not steps:
            for result in results[0]:
                steps += flip_events(times, level, [(result["flip"], result["direction"])], thresholds[volts],
                                     result["step"])
    return results, steps


def settled_delays(paths, folder, volts, thresholds):
    """measure_delays with the shorter steps, and once more with the longer ones for a latch too slow for them."""
    for hold in DELAY_HOLDS[:-1]:
        try:
            return measure_delays(paths, folder, volts, thresholds, hold)
        except NotSettled:
            pass
    return measure_delays(paths, folder, volts, thresholds, DELAY_HOLDS[-1])


def measure_latch(paths, folder, volts):
    cases = [(TRIM, volts), (TRIM, volts + SUPPLY_STEP), (TRIM, volts - SUPPLY_STEP), (TRIM + 7, volts),
             (TRIM + 8, volts)]

    # only the first job holds each state at zero input through the window, after its ramps
    long_ramp, long_events = threshold_ramp(HOLD_UNITS * UNIT + 1e-9)
    ramp, events = threshold_ramp()
    jobs = latch_jobs("thresholds", long_ramp, long_events["stop"], 0.1e-9, RAMP_TIME / 400, cases[:1])
    jobs += latch_jobs("thresholds", ramp, events["stop"], 0.1e-9, RAMP_TIME / 400, cases[1:], first=1)
    vectors = ["v(xfront.latch_p)", "v(xfront.latch_n)", "v(vb_in_p)", "v(vb_in_n)"]
    spice.run(latch_deck(paths, jobs, vectors, "latch thresholds"), folder, "thresholds")
    found = []
    for job, job_events in zip(jobs, [long_events] + [events] * (len(jobs) - 1)):
        times, (latch_p, latch_n, input_p, input_n) = spice.read_table(folder / job["table"], len(vectors))
        found.append(read_thresholds(times, latch_p - latch_n, input_p - input_n, job_events))
        if job is jobs[0]:
            hold_time, hold_window = read_hold(times, latch_p - latch_n, input_p - input_n, job_events)
    (up, down), raised, lowered = found[0], found[1], found[2]
    middle = {TRIM: (up + down) / 2, TRIM + 7: sum(found[3][:2]) / 2, TRIM + 8: sum(found[4][:2]) / 2}
    lsb, unit = dac_steps(middle)
    offset_per_v = slope(sum(lowered[:2]) / 2, sum(raised[:2]) / 2, SUPPLY_STEP)
    thresholds = {volts: (up, down), volts + SUPPLY_STEP: raised[:2], volts - SUPPLY_STEP: lowered[:2]}

    results, steps = settled_delays(paths, folder, volts, thresholds)
    nominal = results[0]
    path = {}
    for supply, result in zip((volts + SUPPLY_STEP, volts - SUPPLY_STEP), results[1:]):
        path[supply] = float(np.mean([item["path"] for item in result]))
    return {
        "latch_up_v": up, "latch_down_v": down, "latch_hold": int(hold_time >= hold_window),
        "latch_hold_time_s": hold_time, "latch_hold_window_s": hold_window, "dac_lsb_v": lsb, "dac_unit_v": unit,
        "latch_offset_per_v": offset_per_v,
        "limiter_swing_v": float(np.median([item["swing"] for item in nominal])),
        "limiter_edge_s": float(np.mean([item["edge"] for item in nominal])),
        "data_ripple_delay_per_v": slope(path[volts - SUPPLY_STEP], path[volts + SUPPLY_STEP], SUPPLY_STEP),
    }, steps


def measure_step(paths, folder):
    header, netlist = paths
    pattern, rise, fall = step_pattern()
    stop = fall + STEP_LENGTH + 0.5e-9
    levels = offset_levels(TRIM)
    deck = ["step response at the latch input", includes(header, netlist, lane=False), "vsupply vdd 0 {vdd}",
            *driver("pad", pattern, stop, ground="0", rail="vdd"),
            *data_path(lambda net, index: f"roffset{index} {net} {'high' if levels[index] else 'low'} 1k",
                       "pwl(0 0 1n 0)"),
            "rtie_high vdd high 1k", "rtie_low low 0 1k",
            control(stop, ["v(xfront.in_p)", "v(xfront.in_n)"], "step.txt", limit=10e-12)]
    spice.run("\n".join(deck), folder, "step")
    times, (level_p, level_n) = spice.read_table(folder / "step.txt", 2)
    return {"step_dt": STEP_DT, "step_response": step_response(times, level_p - level_n, rise, fall)}


def measure_path(paths, folder):
    """PRBS7 through the driver, channel, pads, term, front end and second stage into both samplers' inputs."""
    header, netlist = paths
    pattern = path_pattern()
    stop = len(pattern) * UNIT
    levels = offset_levels(TRIM)
    vectors = ["v(xfront.latch_p)", "v(xfront.latch_n)", "v(data_p)", "v(data_n)"]
    deck = ["data path latency", includes(header, netlist, lane=False), "vsupply vdd 0 {vdd}",
            *driver("pad", pattern, stop, ground="0", rail="vdd"),
            *data_path(lambda net, index: f"roffset{index} {net} {'high' if levels[index] else 'low'} 1k",
                       "pwl(0 0 1n 0)"),
            "rtie_high vdd high 1k", "rtie_low low 0 1k",
            control(stop, vectors, "path.txt", limit=10e-12)]
    spice.run("\n".join(deck), folder, "path")
    times, (latch_p, latch_n, data_p, data_n) = spice.read_table(folder / "path.txt", len(vectors))
    found = read_path(times, latch_p - latch_n, data_p, data_n, pattern)
    found["pattern"] = pattern
    return found


def measure_clock(paths, folder, volts):
    windows = clock_windows()
    spice.run(clock_deck(paths, windows, volts, "clock.txt"), folder, "clock")
    times, (clock, clockb, rail) = spice.read_table(folder / "clock.txt", 3)
    quiet = windows[:-1]
    delays, spacings, settle = window_delays(times, clock, clockb, rail, quiet)
    order = np.argsort([code for code, _, _, _ in quiet])
    table = unwrap_delays(np.asarray(delays)[order])
    nominal = delays[[code for code, _, _, _ in quiet].index(RIPPLE_CODE)]
    shape = edge_shape(times, clock, rail, quiet[-1])
    return {"clock_codes": sorted(code for code, _, _, _ in quiet), "clock_delay_s": table.tolist(),
            "clkb_spacing_s": float(np.median(spacings)),
            "clock_delay_per_v": ripple_sensitivity(times, clock, rail, windows[-1], nominal, settle)}, shape


def measure_aperture(paths, folder, volts, shape, data, offsets=np.arange(-100e-12, 100e-12 + 1e-15, 8e-12)):
    """shape is the clock's edge from the clock path; data the sampler input's common mode, settled swing and 20-80 %
    edge."""
    deck = aperture_deck(paths, offsets, shape, data, volts, "aperture.txt")
    spice.run(deck, folder, "aperture")
    times, (clock, q, qb, data_p, data_n) = spice.read_table(folder / "aperture.txt", 5)
    return {"sampler_aperture_s": read_aperture(times, clock, q, qb, data_p - data_n, volts)}


def characterise(paths, folder, corner, volts):
    """Every block at the corner, two decks at a time; any measurement that misses raises.

    Returns the model's parameters and the data path's figures: the latency of the earliest and the latest crossing
    of one PRBS7 period, their mean phase, and the model's error at both."""
    folder = Path(folder)
    params = {"corner": corner}
    with ThreadPoolExecutor(max_workers=2) as pool:
        clock = pool.submit(measure_clock, paths, folder, volts)
        latch = pool.submit(measure_latch, paths, folder, volts)
        step = pool.submit(measure_step, paths, folder)
        path = pool.submit(measure_path, paths, folder)
        latch_params, steps = latch.result()
        params.update(latch_params)
        params.update(step.result())
        found = path.result()
        clock_params, shape = clock.result()
        params.update(clock_params)
    params["limiter_delay_s"] = found["limiter_delay_s"]
    params.update(measure_aperture(paths, folder, volts, shape,
                                   (found["common"], params["limiter_swing_v"], params["limiter_edge_s"])))

    end = found["flips"][-1][0] + FIT_REACH
    grid = np.arange(0.0, end, FIT_SPACING / 2)
    level = model_input(params["step_response"], params["step_dt"], found["pattern"], grid)
    pulses = flip_events(grid, level, found["flips"][1:], (params["latch_up_v"], params["latch_down_v"]),
                         found["flips"][0][0])
    fit = fit_regeneration(pulses + steps)
    residual = fit.pop("residual")[:len(pulses)]
    params.update(fit)

    error = residual + params["limiter_delay_s"] - (found["latency"] + found["boundaries"]
                                                    - np.array([instant for instant, _ in found["flips"][1:]]))
    earliest, latest = int(np.argmin(found["latency"])), int(np.argmax(found["latency"]))
    delay = centred_delay(params["latch_output_delay_s"], error[earliest], error[latest])
    residual = residual + delay - params["latch_output_delay_s"]
    error = error + delay - params["latch_output_delay_s"]
    params["latch_output_delay_s"] = delay
    figures = {"path_latency_min_ps": found["latency"][earliest] * 1e12,
               "path_latency_max_ps": found["latency"][latest] * 1e12,
               "path_crossing_ps": found["crossing"] * 1e12,
               "model_latency_error_min_ps": error[earliest] * 1e12,
               "model_latency_error_max_ps": error[latest] * 1e12,
               "latch_fit_rms_ps": float(np.sqrt(np.mean(residual ** 2))) * 1e12}
    return params, figures


def figure_lines(params, figures):
    """The characterisation's own figures: the data path's latency and the fit of the model latch to it."""
    lines = [f"{name} = {value:.1f}" for name, value in figures.items()]
    lines += [f"clkb_spacing_ps = {params['clkb_spacing_s'] * 1e12:.1f}",
              f"sampler_aperture_ps = {params['sampler_aperture_s'] * 1e12:.1f}"]
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="measure the blocks at the corner and write the model's parameters")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    header, netlist, folder = spice.corner_paths()
    corner = corner_name()
    before = cpu_seconds()
    params, figures = characterise((header, netlist), folder / "characterise", corner, supply_volts())
    command = "python3 -m gabrel.characterise " + " ".join(shlex.quote(argument) for argument in sys.argv[1:])
    write_params(args.out, params, f"generated at {corner} by {command} under signoff; do not edit")
    for line in figure_lines(params, figures):
        print(line)
    print(f"characterise_cpu_s = {cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    main()
