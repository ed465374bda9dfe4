from pathlib import Path

import numpy as np
import pytest

from gabrel import pulse_rx_bench as bench
from gabrel import spice


def ramp_record(rising, flip_at, start=-0.01, stop=0.01, duration=100e-9, swing=0.2):
    """A linear ramp of the drive and a latch that flips over 1 ns once the drive passes flip_at."""
    time = np.linspace(0, duration, 2001)
    if rising:
        drive = start + (stop - start) * time / duration
        moment = (flip_at - start) / (stop - start) * duration
    else:
        drive = stop - (stop - start) * time / duration
        moment = (stop - flip_at) / (stop - start) * duration
    sign = 1 if rising else -1
    held = sign * swing * np.clip((time - moment) / 1e-9, -1, 1)
    return time, drive, held


def test_threshold_of_a_rising_ramp():
    time, drive, held = ramp_record(True, 0.003)
    assert bench.threshold(time, drive, held, (1e-9, 99e-9), True) == pytest.approx(0.003, abs=2e-5)


def test_threshold_of_a_falling_ramp():
    time, drive, held = ramp_record(False, -0.0045)
    assert bench.threshold(time, drive, held, (1e-9, 99e-9), False) == pytest.approx(-0.0045, abs=2e-5)


def test_swapped_edge_is_caught():
    time, drive, held = ramp_record(True, 0.003)
    with pytest.raises(bench.SearchMissed):
        bench.threshold(time, drive, held, (1e-9, 99e-9), False)


def test_inverted_output_is_caught():
    time, drive, held = ramp_record(True, 0.003)
    with pytest.raises(bench.SearchMissed):
        bench.threshold(time, drive, -held, (1e-9, 99e-9), True)


def test_missed_crossing_fails():
    time, drive, held = ramp_record(True, 0.02)
    with pytest.raises(bench.SearchMissed):
        bench.threshold(time, drive, held, (1e-9, 99e-9), True)


def test_window_outside_the_record_fails():
    time, drive, held = ramp_record(True, 0.003)
    with pytest.raises(bench.SearchMissed):
        bench.threshold(time, drive, held, (200e-9, 300e-9), True)


def test_largest_step_in_both_orders():
    codes = [7, 8, 9, 15, 16]
    values = [0.010, 0.008, 0.0065, 0.001, -0.004]
    assert bench.largest_step(codes, values) == pytest.approx(0.005)
    assert bench.largest_step(codes[::-1], values[::-1]) == pytest.approx(0.005)
    values[1] = 0.016
    assert bench.largest_step(codes, values) == pytest.approx(0.0095)


def test_largest_step_needs_adjacent_codes():
    with pytest.raises(bench.SearchMissed):
        bench.largest_step([0, 2, 4], [0.01, 0.008, 0.006])


def test_scan_range_and_sign():
    upward, downward = bench.scan_range(0.12, 0.01, -0.11)
    assert upward == pytest.approx(0.11)
    assert downward == pytest.approx(0.12)
    with pytest.raises(bench.SearchMissed):
        bench.scan_range(-0.11, 0.01, 0.12)


def test_code_bits():
    assert bench.code_bits(64) == [True] * 8 + [False] * 7 + [False] * 3
    assert bench.code_bits(127) == [True] * 15 + [True] * 3
    assert bench.code_bits(0) == [False] * 18
    assert bench.code_bits(13) == [True] + [False] * 14 + [True, False, True]
    with pytest.raises(ValueError):
        bench.code_bits(128)


def test_step_codes_cover_carries_and_the_trim_octave():
    codes = bench.step_codes(70)
    assert {63, 64, 65, 66, 67, 68, 71, 72, 7, 8, 119, 120} <= set(codes)
    assert 100 not in codes and 69 not in codes


def test_calibration_report():
    text = "noise\ncalibration status 0 trim 66 up 75 down 57 at 2414058\nmore\n"
    assert bench.read_calibration(text) == {"status": 0, "trim_code": 66, "code_up": 75, "code_down": 57}


@pytest.mark.parametrize("text", [
    "",
    "calibration status 0 trim 66 up 75 down 57 at 1\ncalibration status 0 trim 66 up 75 down 57 at 2\n",
    "calibration status x trim 66 up 75 down 57 at 1\n",
])
def test_calibration_report_missing_twice_or_garbled(text):
    with pytest.raises(bench.SearchMissed):
        bench.read_calibration(text)


def test_ramp_schedule_windows():
    ramps = [bench.Ramp(64, True, 0.01, 0.005, 50e-9, -0.05), bench.Ramp(3, False, -0.01, 0.005, 50e-9, 0.05)]
    points, schedule, windows, stop = bench.ramp_schedule(ramps)
    assert schedule == [(0.0, 64), (windows[0][1] + 0.5e-9, 3)]
    assert windows[0][1] - windows[0][0] == pytest.approx(50e-9)
    values = dict(points)
    assert values[windows[0][0]] == pytest.approx(0.005)
    assert values[windows[0][1]] == pytest.approx(0.015)
    assert values[windows[1][0]] == pytest.approx(-0.005)
    assert values[windows[1][1]] == pytest.approx(-0.015)
    assert stop > windows[1][1]


def test_garbled_ramp_table_fails(tmp_path):
    table = tmp_path / "fine.txt"
    table.write_text("0 1 2\n1e-9 nan-ish 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(table, 2)
    table.write_text("0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(table, 4)


def held_record(high, low):
    time = np.linspace(0, 60e-9, 601)
    columns = [np.full_like(time, 1.07), np.full_like(time, 1.07)]
    columns += [np.where(time < 40e-9, 1.4 + high / 2, 1.4 + low / 2),
                np.where(time < 40e-9, 1.4 - high / 2, 1.4 - low / 2)]
    columns += [np.full_like(time, value) for value in (0.31, 0.6, 0.84, 0.9, 8e-4, 7e-5)]
    return time, columns


def test_held_figures():
    figures = bench.held_figures(*held_record(0.18, -0.17))
    assert figures["out_swing_mv"] == pytest.approx(350)
    assert figures["out_cm_v"] == pytest.approx(1.4)
    assert figures["tail_vds_v"] == pytest.approx(0.31)


def test_held_state_lost_fails():
    with pytest.raises(bench.SearchMissed):
        bench.held_figures(*held_record(0.18, 0.17))


def pulse_train(bits, amplitudes, lag=300e-12):
    time = np.arange(0, len(bits) * bench.UNIT, 5e-12)
    signal = np.zeros_like(time)
    for index, amplitude in amplitudes.items():
        sign = 1 if bits[index] else -1
        signal += sign * amplitude * np.exp(-((time - index * bench.UNIT - lag) / 80e-12) ** 2)
    return time, signal


def test_pulse_peaks_and_lag():
    bits = np.array([0] * 10 + [1, 1, 0, 1, 0, 0, 1] + [1] * 3)
    amplitudes = {10: 0.09, 12: 0.12, 13: 0.075, 14: 0.08, 16: 0.1}
    time, signal = pulse_train(bits, amplitudes)
    lag = bench.pulse_lag(time, signal, bits)
    assert lag == pytest.approx(300e-12, abs=6e-12)
    peaks = bench.pulse_peaks(time, signal, bits, lag, first=10, last=20)
    assert [peak[0] for peak in peaks] == [10, 12, 13, 14, 16]
    for index, amplitude, _ in peaks:
        assert amplitude == pytest.approx(amplitudes[index], rel=0.02)


def test_pulse_outside_the_record_fails():
    bits = np.array([0] * 10 + [1, 0])
    time, signal = pulse_train(bits, {10: 0.09})
    with pytest.raises(bench.SearchMissed):
        bench.pulse_peaks(time[:1000], signal[:1000], bits, 300e-12, first=10, last=12)


def latch_record(flip_at, rising=True):
    time = np.linspace(0, 4e-9, 801)
    sign = 1 if rising else -1
    held = sign * 0.17 * np.clip((time - flip_at) / 50e-12, -1, 1)
    return time, held


def test_latch_response_time_and_miss():
    time, held = latch_record(1.4e-9)
    assert bench.latch_response(time, held, 1e-9, True, 300e-12) == pytest.approx(1.4e-9, abs=2e-12)
    time, held = latch_record(1.4e-9, rising=False)
    assert bench.latch_response(time, held, 1e-9, False, 300e-12) == pytest.approx(1.4e-9, abs=2e-12)
    time, held = latch_record(2.5e-9)
    assert bench.latch_response(time, held, 1e-9, True, 300e-12) is None


def test_latch_response_needs_the_old_state():
    time, held = latch_record(0.5e-9)
    with pytest.raises(bench.SearchMissed):
        bench.latch_response(time, held, 1e-9, True, 300e-12)
    time, held = latch_record(1.4e-9)
    with pytest.raises(bench.SearchMissed):
        bench.latch_response(time, held, 1e-9, False, 300e-12)


def test_set_limit_bracket_in_any_order():
    offsets = [0.04, 0.02, 0.06, 0.03, 0.05]
    flipped = [True, True, False, True, False]
    assert bench.set_limit(offsets, flipped) == pytest.approx((0.04, 0.05))
    assert bench.set_limit(offsets[::-1], flipped[::-1]) == pytest.approx((0.04, 0.05))
    assert bench.set_limit([-0.02, -0.05], [True, False]) == pytest.approx((0.02, 0.05))


@pytest.mark.parametrize("flipped", [[False, False, False], [True, True, True], [True, False, True]])
def test_set_limit_unbracketed_fails(flipped):
    with pytest.raises(bench.SearchMissed):
        bench.set_limit([0.02, 0.03, 0.04], flipped)


def test_superpose_matches_each_transition():
    step_time = np.arange(0, 3e-9, 5e-12)
    step = 0.1 * np.exp(-step_time / 200e-12) * (step_time > 0)
    bits = np.array([0, 0, 1, 1, 0, 1])
    time = np.arange(0, 6 * bench.UNIT, 5e-12)
    signal = bench.superpose(step_time, step, bits, time)
    direct = np.zeros_like(time)
    for index, sign in ((2, 1), (4, -1), (5, 1)):
        shifted = time - index * bench.UNIT
        direct += sign * np.where(shifted > 0, 0.1 * np.exp(-shifted / 200e-12), 0.0)
    assert np.max(np.abs(signal - direct)) < 2e-3
    assert np.min(signal) < -0.05


def test_linear_crossing_is_not_a_flip():
    time = np.linspace(0, 100e-9, 2001)
    drive = -0.01 + 0.02 * time / 100e-9
    held = -0.1 + 0.2 * time / 100e-9
    with pytest.raises(bench.SearchMissed):
        bench.threshold(time, drive, held, (1e-9, 99e-9), True)


def test_stretch_pattern_places_each_pulse():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1])
    stretches = [bench.Stretch(7, 0.0), bench.Stretch(11, -0.02)]
    pattern, boundaries, points = bench.stretch_pattern(bits, stretches)
    for stretch, boundary in zip(stretches, boundaries):
        index = int(round(boundary / bench.UNIT))
        assert pattern[index] == bits[stretch.bit] and pattern[index - 1] == bits[stretch.bit - 1]
        assert np.array_equal(pattern[index - bench.HISTORY:index + 3], bits[stretch.bit - bench.HISTORY:stretch.bit + 3])
        assert np.interp(boundary, *zip(*points)) == pytest.approx(stretch.offset)
    assert np.all(pattern[:bench.QUIET_BITS] == bits[7 - bench.HISTORY])


def test_stretch_pattern_leads_with_an_unjudged_copy_at_zero_offset():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1])
    stretches = [bench.Stretch(11, -0.02), bench.Stretch(7, 0.01)]
    pattern, boundaries, points = bench.stretch_pattern(bits, stretches)
    length = bench.HISTORY + 3
    assert len(boundaries) == 2
    assert len(pattern) == bench.QUIET_BITS + 3 * length
    warm = slice(bench.QUIET_BITS, bench.QUIET_BITS + length)
    assert np.array_equal(pattern[warm], bits[11 - bench.HISTORY:11 + 3])
    assert boundaries[0] == pytest.approx((bench.QUIET_BITS + length + bench.HISTORY) * bench.UNIT)
    assert np.interp((bench.QUIET_BITS + 2) * bench.UNIT, *zip(*points)) == pytest.approx(0.0)
    assert np.interp(boundaries[0], *zip(*points)) == pytest.approx(-0.02)
    assert np.interp(boundaries[1], *zip(*points)) == pytest.approx(0.01)


FRONT_SCHEMATIC = """.subckt pulse_rx in_p out_p tail_out vss
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xin out_p in_p tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt pulse_frontend pad_p out_p vss
xreceiver pad_p out_p tail_out vss pulse_rx
.ends
"""

FRONT_EXTRACTED = """* pulse_frontend, extracted by Magic
.subckt pulse_frontend pad_p out_p vss
X0 xreceiver_tail xreceiver_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 out_p pad_p xreceiver_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 xreceiver_tail vss 1.2e-15
.ends pulse_frontend
"""


@pytest.mark.parametrize("text, name", [(FRONT_SCHEMATIC, "xfront.xreceiver.tail"),
                                        (FRONT_EXTRACTED, "xfront.xreceiver_tail")])
def test_inner_net_on_schematic_and_extraction(tmp_path, text, name):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert spice.inner_net(netlist, "xfront", "pulse_frontend", "xreceiver.tail") == name
    assert spice.inner_net(netlist, "xfront", "pulse_frontend", "out_p") == "xfront.out_p"


@pytest.mark.parametrize("text", [FRONT_SCHEMATIC, FRONT_EXTRACTED])
def test_inner_net_found_in_neither_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.inner_net(netlist, "xfront", "pulse_frontend", "xreceiver.hold")
    with pytest.raises(spice.SimulationError):
        spice.inner_net(netlist, "xfront", "pulse_frontend", "xdac.tail")
    with pytest.raises(spice.SimulationError):
        spice.inner_net(netlist, "xfront", "pulse_rx_missing", "tail")
    with pytest.raises(spice.SimulationError):
        spice.inner_net(tmp_path / "absent.spice", "xfront", "pulse_frontend", "xreceiver.tail")


def test_bench_probes_reach_the_front_end_schematic(tmp_path):
    cells = ["couple", "pulse_rx", "offset_dac", "limiter_stage", "pulse_frontend"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(Path(f"spice/{cell}.spice").read_text() for cell in cells))
    names = [spice.inner_net(netlist, "xfront", "pulse_frontend", path) for path in bench.TAILS]
    assert names == ["xfront.xreceiver.tail", "xfront.xreceiver.hold", "xfront.xdac.unit0_tail", "xfront.xdac.lsb0_tail"]



def test_inner_round_brackets_each_kind():
    chosen = {"weakest_rise": (48, 0.08), "weakest_fall": (127, 0.09)}
    stretches, trials = bench.inner_round(chosen, {"rise": (0.010, 0.014), "fall": (0.020, 0.022)})
    assert len(stretches) == len(trials) == 6
    assert [kind for kind, _ in trials] == ["rise"] * 3 + ["fall"] * 3
    assert [magnitude for _, magnitude in trials] == pytest.approx([0.011, 0.012, 0.013, 0.0205, 0.021, 0.0215])
    assert [stretch.offset for stretch in stretches] == pytest.approx([-0.011, -0.012, -0.013, 0.0205, 0.021, 0.0215])
    assert [stretch.bit for stretch in stretches] == [48] * 3 + [127] * 3


def test_residual_steps_sign_and_size():
    assert bench.residual_steps(0.01707, -0.01919, 0.0719, -0.0716) == pytest.approx(-0.938, abs=0.002)
    assert bench.residual_steps(0.01919, -0.01707, 0.0719, -0.0716) == pytest.approx(0.938, abs=0.002)
    assert bench.residual_steps(0.018, -0.018, 0.0719, -0.0716) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (-0.01919, 0.01707, 0.0719, -0.0716),
    (0.01707, -0.01919, -0.0716, 0.0719),
    (0.01707, -0.01919, 0.0719, 0.0719),
])
def test_residual_steps_crossed_or_reversed_fails(arguments):
    with pytest.raises(bench.SearchMissed):
        bench.residual_steps(*arguments)


def first_round(limits, magnitudes):
    return {kind: (list(magnitudes[kind]), [magnitude < limits[kind] for magnitude in magnitudes[kind]])
            for kind in limits}


def threshold_round(limits, names):
    def trial_round(name, stretches, trials):
        names.append(name)
        assert [stretch.offset for stretch in stretches] == pytest.approx(
            [(-1 if kind == "rise" else 1) * magnitude for kind, magnitude in trials])
        return [magnitude < limits[kind] for kind, magnitude in trials]
    return trial_round


def test_refine_limits_narrows_each_bracket_to_a_sixteenth():
    chosen = {"weakest_rise": (48, 0.075), "weakest_fall": (127, 0.074)}
    magnitudes = {"rise": [0.008, 0.016, 0.024, 0.032], "fall": [0.008, 0.016, 0.024, 0.032]}
    limits = {"rise": 0.0129, "fall": 0.0207}
    names = []
    brackets = bench.refine_limits(first_round(limits, magnitudes), chosen, threshold_round(limits, names))
    assert names == list(bench.INNER_ROUNDS)
    assert brackets["rise"] == pytest.approx((0.0125, 0.013))
    assert brackets["fall"] == pytest.approx((0.0205, 0.021))
    swapped = {"rise": limits["fall"], "fall": limits["rise"]}
    brackets = bench.refine_limits(first_round(swapped, magnitudes), chosen, threshold_round(swapped, []))
    assert brackets["rise"] == pytest.approx((0.0205, 0.021))
    assert brackets["fall"] == pytest.approx((0.0125, 0.013))


def test_refine_limits_with_a_short_or_erratic_round_fails():
    chosen = {"weakest_rise": (48, 0.075), "weakest_fall": (127, 0.074)}
    magnitudes = {"rise": [0.008, 0.016, 0.024], "fall": [0.008, 0.016, 0.024]}
    limits = {"rise": 0.012, "fall": 0.012}
    with pytest.raises(bench.SearchMissed):
        bench.refine_limits(first_round(limits, magnitudes), chosen, lambda name, stretches, trials: [True])
    with pytest.raises(bench.SearchMissed):
        bench.refine_limits(first_round(limits, magnitudes), chosen,
                            lambda name, stretches, trials: [True, False, True] * 2)
