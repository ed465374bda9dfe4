import argparse
import math
import os
import resource
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bits, spice, stimulus

UNIT = 500e-12
EDGE = 60e-12
SWING = 0.6
COMMON = 0.9
OFFSET_UNITS, OFFSET_LSBS, PHASE_UNITS = 15, 3, 63
ROOT = Path.cwd()

KEYS = ["corner", "step_dt", "step_response", "latch_up_v", "latch_down_v", "dac_lsb_v", "dac_unit_v", "latch_hold",
        "latch_overdrive_v", "latch_delay_s", "limiter_delay_s", "limiter_swing_v", "limiter_edge_s", "clock_codes",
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
RIPPLE_WINDOW = 12e-9
RAMP_SPAN = 0.08
RAMP_TIME = 240e-9
KICK = 0.1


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


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def jobs_control(jobs, vectors):
    """One transient a job: alter the supply and offset sources, set the ramp, run, write a table, free the plot."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "option klu"]
    for job in jobs:
        lines.append(f"alter vsupply dc = {job['supply']:.6f}")
        for index, high in enumerate(offset_levels(job["code"])):
            lines.append(f"alter voffset{index} dc = {job['supply'] if high else 0.0:.6f}")
        half = " ".join(f"{time:.6e} {value:.6e}" for time, value in job["ramp"])
        lines.append(f"alter @vramp_p[pwl] = [ {half} ]")
        lines.append(f"alter @vramp_n[pwl] = [ {half} ]")
        lines.append("save " + " ".join(vectors))
        lines.append(f"tran {job['step']:.4e} {job['stop']:.4e} 0 {job['limit']:.4e}")
        lines.append(f"wrdata {job['table']} " + " ".join(vectors))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def latch_deck(paths, jobs, vectors, title):
    header, netlist = paths
    deck = [title, includes(header, netlist, lane=False), "vsupply vdd 0 {vdd}",
            *data_path(lambda net, index: f"voffset{index} {net} 0 dc 0", "pwl(0 0 1n 0)"), *quiet_line(),
            jobs_control(jobs, vectors)]
    return "\n".join(deck)


# thresholds by slow ramps

def threshold_ramp():
    """Half-level PWL and its events: hold low, ramp up, hold high, ramp down (differential volts and seconds)."""
    span = RAMP_SPAN
    events = {}
    points = [(0, -KICK), (2e-9, -KICK), (3e-9, 0.0), (10e-9, 0.0)]
    events["hold_low"] = 10e-9
    points += [(11e-9, -span)]
    start = 12e-9
    points += [(start, -span), (start + RAMP_TIME, span)]
    events["up"] = (start, start + RAMP_TIME)
    base = start + RAMP_TIME
    points += [(base + 1e-9, KICK), (base + 3e-9, KICK), (base + 4e-9, 0.0), (base + 11e-9, 0.0)]
    events["hold_high"] = base + 11e-9
    points += [(base + 12e-9, span)]
    start = base + 13e-9
    points += [(start, span), (start + RAMP_TIME, -span)]
    events["down"] = (start, start + RAMP_TIME)
    events["stop"] = start + RAMP_TIME
    return [(time, level / 2) for time, level in points], events


def read_thresholds(times, held, level, events):
    """Up and down thresholds (the input at the latch's zero crossing in each ramp) and whether both states hold."""
    low = level_at(times, held, events["hold_low"])
    high = level_at(times, held, events["hold_high"])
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
    return up, down, int(low < 0 and high > 0)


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

def delay_ramp(thresholds, overdrives):
    """Half-level PWL for a step to each overdrive, rising from the middle of the hysteresis, then falling."""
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
            points += [(step + 20e-12, target), (step + 3.5e-9, target)]
            segments.append({"overdrive": overdrive, "direction": direction, "step": step, "end": step + 3.5e-9,
                             "threshold": up if direction > 0 else down})
            time = step + 3.5e-9
    return [(instant, level / 2) for instant, level in points], segments


def read_delays(times, level, latch, limiter, segments):
    """Latch delay (input through its threshold to latch zero), limiter delay, swing and 20-80 % edge per segment."""
    results = []
    for segment in segments:
        direction, step, end = segment["direction"], segment["step"], segment["end"]
        if np.sign(level_at(times, latch, step)) != -direction:
            raise spice.SimulationError(f"the latch is in the wrong state before the step at {step:.4g} s")
        cross = first_crossing(times, level, segment["threshold"], direction, step, end, "the latch input")
        latch_zero = first_crossing(times, latch, 0.0, direction, cross, end, "the latch output")
        limiter_zero = first_crossing(times, limiter, 0.0, direction, latch_zero, end, "the limiter output")
        settled = times > end - 0.5e-9
        settled &= times < end
        swing = float(np.median(direction * limiter[settled]))
        if not swing > 0:
            raise spice.SimulationError(f"the limiter output does not settle on the new state by {end:.4g} s")
        early = first_crossing(times, limiter, -0.6 * direction * swing, direction, latch_zero - 0.2e-9, end,
                               "the limiter output")
        late = first_crossing(times, limiter, 0.6 * direction * swing, direction, early, end, "the limiter output")
        results.append({"overdrive": segment["overdrive"], "direction": direction, "latch": latch_zero - cross,
                        "limiter": limiter_zero - latch_zero, "path": limiter_zero - cross, "swing": swing,
                        "edge": late - early})
    return results


def delay_table(results, overdrives):
    """Latch delay at each overdrive, the mean of the rising and the falling step."""
    table = []
    for overdrive in overdrives:
        both = [result["latch"] for result in results if result["overdrive"] == overdrive]
        if len(both) != 2:
            raise spice.SimulationError(f"the latch delay at {overdrive * 1e3:.0f} mV has {len(both)} of its 2 edges")
        table.append(float(np.mean(both)))
    return table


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


# clock path with the lane's loads

def clock_windows():
    """(code, ripple amplitude, start, end) of each window: every code on a quiet supply, then the ripple code with a
    sine on the supply."""
    windows, time = [], 0.0
    for number, code in enumerate(CLOCK_CODES):
        length = 6e-9 if number == 0 else 3e-9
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


def window_delays(times, clock, clockb, rail, windows, period=1e-9, measure=1.6e-9):
    """Delay of clk's rising edges modulo the period near the end of each window, and clkb's spacing after clk.

    Only the last 1.6 ns of a window is read, because edges already in the line when the code steps come out
    with the old delay or a mixed one.
    """
    middle = rail / 2
    rising = crossings(times, clock - middle, 0.0, +1)
    rising_b = crossings(times, clockb - middle, 0.0, +1)
    delays, spacings = [], []
    for code, _, start, end in windows:
        edges = rising[(rising > end - measure) & (rising < end)]
        edges_b = rising_b[(rising_b > end - measure) & (rising_b < end)]
        if len(edges) == 0 or len(edges_b) == 0:
            raise spice.SimulationError(f"clk or clkb has no rising edge at the end of the window of code {code}")
        if np.any(np.abs(np.diff(edges) - period) > 0.1 * period):
            raise spice.SimulationError(f"clk does not keep its {period * 1e9:.0f} ns period at code {code}")
        phases = np.mod(edges, period)
        turn = np.angle(np.mean(np.exp(2j * np.pi * (phases - phases[0]) / period)))
        delays.append(float(phases[0] + turn * period / (2 * np.pi)))
        spacings.append(float(np.mean([np.mod(edge_b - edges[0], period) for edge_b in edges_b])))
    return delays, spacings


def unwrap_delays(delays, period=1e-9):
    """Delays in code order placed on one increasing branch; the first lies within one period."""
    delays = np.mod(np.asarray(delays, dtype=float), period)
    return np.unwrap(delays, period=period)


def ripple_sensitivity(times, clock, rail, window, nominal, period=1e-9, settle=2.5e-9):
    """Delay change per volt of a sine on the supply: the sine's amplitude in clk's edge delays over its own
    amplitude, signed by the in-phase part.

    The first 2.5 ns of the window are skipped, because the step back to the ripple code reaches clk over two
    edges."""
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


# sampler aperture

def aperture_plan(offsets, period=1e-9, first=2e-9):
    """Clock rising edges once a period, data toggling at each edge plus its offset."""
    edges = first + period * np.arange(len(offsets))
    return edges, edges + np.asarray(offsets)


def aperture_deck(paths, offsets, swing, edge, volts, table, clock_edge=60e-12):
    header, netlist = paths
    edges, changes = aperture_plan(offsets)
    stop = edges[-1] + 1e-9
    clock = [(0.0, 0.0)]
    for rise in edges:
        clock += [(rise - clock_edge / 2, 0.0), (rise + clock_edge / 2, volts),
                  (rise + 0.5e-9 - clock_edge / 2, volts), (rise + 0.5e-9 + clock_edge / 2, 0.0)]
    clock.append((stop, 0.0))
    level = -swing
    data = [(0.0, level)]
    ramp = edge / 0.6
    for change in changes:
        data += [(change - ramp / 2, level), (change + ramp / 2, -level)]
        level = -level
    data.append((stop, level))
    common = 1.2
    deck = ["sampler aperture", includes(header, netlist, lane=False), "vsupply vdd 0 {vdd}",
            f"vclock clk 0 {pwl_text(clock)}",
            f"vdata_p data_p 0 {pwl_text([(time, common + value / 2) for time, value in data])}",
            f"vdata_n data_n 0 {pwl_text([(time, common - value / 2) for time, value in data])}",
            "xsample clk data_p data_n q qb vdd 0 strongarm",
            "xflop q clk flop flop_b vdd 0 dff",
            "cwire_clk clk 0 20f", "cwire_q q 0 5f",
            control(stop, ["v(clk)", "v(q)", "v(qb)"], table, limit=20e-12)]
    return "\n".join(deck), edges, changes, -swing


def read_aperture(times, clock, q, qb, offsets, first_level, volts):
    """Sampling instant after clk's rising edge: the split of the data offsets that best separates the samples that
    took the new level from those that kept the old."""
    edges = crossings(times, clock, volts / 2, +1)
    if len(edges) != len(offsets):
        raise spice.SimulationError(f"the aperture record has {len(edges)} clock edges, not {len(offsets)}")
    decided = np.sign(np.interp(edges + 0.45e-9, times, q - qb))
    level = np.sign(first_level)
    took_new = []
    for number, decision in enumerate(decided):
        new = -level * (-1) ** number
        if decision == 0:
            raise spice.SimulationError("the sampler made no decision")
        took_new.append(decision == new)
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

def latch_jobs(prefix, ramp, stop, step, limit, cases):
    jobs = []
    for number, (code, supply) in enumerate(cases):
        jobs.append({"code": code, "supply": supply, "ramp": ramp, "stop": stop, "step": step, "limit": limit,
                     "table": f"{prefix}{number}.txt"})
    return jobs


def measure_latch(paths, folder, volts):
    ramp, events = threshold_ramp()
    cases = [(TRIM, volts), (TRIM, volts + SUPPLY_STEP), (TRIM, volts - SUPPLY_STEP), (TRIM + 7, volts),
             (TRIM + 8, volts)]
    jobs = latch_jobs("thresholds", ramp, events["stop"], 0.1e-9, RAMP_TIME / 400, cases)
    vectors = ["v(xfront.latch_p)", "v(xfront.latch_n)", "v(vb_in_p)", "v(vb_in_n)"]
    spice.run(latch_deck(paths, jobs, vectors, "latch thresholds"), folder, "thresholds")
    found = []
    for job in jobs:
        times, (latch_p, latch_n, input_p, input_n) = spice.read_table(folder / job["table"], len(vectors))
        found.append(read_thresholds(times, latch_p - latch_n, input_p - input_n, events))
    (up, down, hold), raised, lowered = found[0], found[1], found[2]
    middle = {TRIM: (up + down) / 2, TRIM + 7: sum(found[3][:2]) / 2, TRIM + 8: sum(found[4][:2]) / 2}
    lsb, unit = dac_steps(middle)
    offset_per_v = slope(sum(lowered[:2]) / 2, sum(raised[:2]) / 2, SUPPLY_STEP)
    thresholds = {volts: (up, down), volts + SUPPLY_STEP: raised[:2], volts - SUPPLY_STEP: lowered[:2]}

    vectors = ["v(xfront.in_p)", "v(xfront.in_n)", "v(xfront.latch_p)", "v(xfront.latch_n)",
               "v(data_p)", "v(data_n)"]
    jobs, plans = [], []
    for number, (supply, overdrives) in enumerate([(volts, OVERDRIVES), (volts + SUPPLY_STEP, [RIPPLE_OVERDRIVE]),
                                                   (volts - SUPPLY_STEP, [RIPPLE_OVERDRIVE])]):
        ramp, segments = delay_ramp(thresholds[supply], overdrives)
        jobs.append({"code": TRIM, "supply": supply, "ramp": ramp, "stop": segments[-1]["end"], "step": 2e-12,
                     "limit": 10e-12, "table": f"delays{number}.txt"})
        plans.append(segments)
    spice.run(latch_deck(paths, jobs, vectors, "latch and limiter delays"), folder, "delays")
    results = []
    for job, segments in zip(jobs, plans):
        times, columns = spice.read_table(folder / job["table"], len(vectors))
        waves = dict(zip(vectors, columns))
        level = waves["v(xfront.in_p)"] - waves["v(xfront.in_n)"]
        latch = waves["v(xfront.latch_p)"] - waves["v(xfront.latch_n)"]
        limiter = waves["v(data_p)"] - waves["v(data_n)"]
        results.append(read_delays(times, level, latch, limiter, segments))
    nominal = results[0]
    path = {}
    for supply, result in zip((volts + SUPPLY_STEP, volts - SUPPLY_STEP), results[1:]):
        path[supply] = float(np.mean([item["path"] for item in result]))
    return {
        "latch_up_v": up, "latch_down_v": down, "latch_hold": hold, "dac_lsb_v": lsb, "dac_unit_v": unit,
        "latch_offset_per_v": offset_per_v,
        "latch_overdrive_v": OVERDRIVES, "latch_delay_s": delay_table(nominal, OVERDRIVES),
        "limiter_delay_s": float(np.mean([item["limiter"] for item in nominal])),
        "limiter_swing_v": float(np.median([item["swing"] for item in nominal])),
        "limiter_edge_s": float(np.mean([item["edge"] for item in nominal])),
        "data_ripple_delay_per_v": slope(path[volts - SUPPLY_STEP], path[volts + SUPPLY_STEP], SUPPLY_STEP),
    }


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


def measure_clock(paths, folder, volts):
    windows = clock_windows()
    spice.run(clock_deck(paths, windows, volts, "clock.txt"), folder, "clock")
    times, (clock, clockb, rail) = spice.read_table(folder / "clock.txt", 3)
    count = len(CLOCK_CODES)
    delays, spacings = window_delays(times, clock, clockb, rail, windows[:count])
    table = unwrap_delays(delays)
    nominal = float(np.mod(table[CLOCK_CODES.index(RIPPLE_CODE)], 1e-9))
    return {"clock_codes": CLOCK_CODES, "clock_delay_s": table.tolist(), "clkb_spacing_s": float(np.mean(spacings)),
            "clock_delay_per_v": ripple_sensitivity(times, clock, rail, windows[count], nominal)}


def measure_aperture(paths, folder, volts, swing=0.35, edge=60e-12):
    offsets = np.arange(-100e-12, 100e-12 + 1e-15, 8e-12)
    deck, _, _, first = aperture_deck(paths, offsets, swing, edge, volts, "aperture.txt")
    spice.run(deck, folder, "aperture")
    times, (clock, q, qb) = spice.read_table(folder / "aperture.txt", 3)
    return {"sampler_aperture_s": read_aperture(times, clock, q, qb, offsets, first, volts)}


def characterise(paths, folder, corner, volts):
    """Every block at the corner, two decks at a time; any measurement that misses raises."""
    folder = Path(folder)
    params = {"corner": corner}
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = [pool.submit(measure_clock, paths, folder, volts), pool.submit(measure_latch, paths, folder, volts),
                   pool.submit(measure_step, paths, folder), pool.submit(measure_aperture, paths, folder, volts)]
        for job in running:
            params.update(job.result())
    return params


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
    params = characterise((header, netlist), folder / "characterise", corner, supply_volts())
    command = "python3 -m gabrel.characterise " + " ".join(shlex.quote(argument) for argument in sys.argv[1:])
    write_params(args.out, params, f"generated at {corner} by {command} under signoff; do not edit")
    print(f"characterise_cpu_s = {cpu_seconds() - before:.1f}")


if __name__ == "__main__":
    main()
