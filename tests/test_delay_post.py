import subprocess
import sys

import numpy as np
import pytest

from gabrel import delay_post

SUPPLY = 1.8
EDGE = 40e-12
STEP = 5e-12
FRACTIONS = (0.0, 0.1, 0.3, 0.5, 0.7, 0.9)


def ramp_wave(time, edge_times, low, high):
    """A square wave that starts high and toggles at each edge time with a linear edge."""
    wave = np.full_like(time, high)
    level = high
    for when in edge_times:
        other = low if level == high else high
        share = np.clip((time - when) / EDGE + 0.5, 0.0, 1.0)
        wave = np.where(time >= when - EDGE / 2, level + (other - level) * share, wave)
        level = other
    return wave


def synthetic(codes, rise, fall=None, clockb=None, divider_extra=None):
    """Waves of a clock path whose delays per code are given, rising and falling edges apart."""
    fall = rise if fall is None else fall
    clockb = fall if clockb is None else clockb
    stop = delay_post.SETTLE + codes * delay_post.WINDOW
    time = np.arange(0.0, stop, STEP)
    pad_edges = np.arange(1, int(stop / 0.5e-9)) * 0.5e-9
    code = np.clip(((pad_edges - delay_post.SETTLE) // delay_post.WINDOW).astype(int), 0, codes - 1)
    falling = np.arange(len(pad_edges)) % 2 == 0
    waves = {"time": time}
    for net, share in zip(delay_post.CHAIN, FRACTIONS):
        delay = np.where(falling, fall[code], rise[code]) * share
        swing = 0.15 if net == "pad" else 0.4
        waves[net] = ramp_wave(time, pad_edges + delay, -swing, swing)
    clock_edges = pad_edges + np.where(falling, fall[code], rise[code])
    waves["clock"] = ramp_wave(time, clock_edges, 0.0, SUPPLY)
    # clkb rises on the pad's falling edge, so it starts low
    clockb_edges = pad_edges + np.where(falling, clockb[code], rise[code] + (clockb[code] - fall[code]))
    waves["clock_b"] = SUPPLY - ramp_wave(time, clockb_edges, 0.0, SUPPLY)
    divided_edges = np.arange(1, int(stop / 2e-9)) * 2e-9 + 0.3e-9
    if divider_extra is not None:
        divided_edges = np.sort(np.concatenate((divided_edges, [divider_extra, divider_extra + 0.4e-9])))
    waves["divided"] = ramp_wave(time, divided_edges, 0.0, SUPPLY)
    waves["supply"] = np.full_like(time, 2e-3)
    return waves


def test_known_delays():
    rise = 1.5e-9 + 15e-12 * np.arange(6)
    rise[3:] += 9e-12
    fall = rise + 10e-12
    clockb = rise + 3e-12
    values, table = delay_post.figures(synthetic(6, rise, fall, clockb), codes=6)
    assert table[:, 0] == pytest.approx(rise, abs=0.5e-12)
    assert table[:, 1] == pytest.approx(fall, abs=0.5e-12)
    assert values["step_max_ps"] == pytest.approx(24, abs=0.5)
    assert values["range_ui"] == pytest.approx(84e-12 / 500e-12, abs=0.002)
    assert values["rise_fall_diff_ps"] == pytest.approx(10, abs=0.5)
    assert values["spacing_error_ps"] == pytest.approx(3, abs=0.5)
    assert values["delay_first_ps"] == pytest.approx(1500, abs=0.5)
    assert values["current_ma"] == pytest.approx(2.0, rel=1e-3)
    assert values["edge_errors"] == 0


def test_worst_step_and_spacing_in_either_direction():
    rise = 1.2e-9 + 15e-12 * np.arange(6)
    rise[4:] -= 40e-12
    clockb = rise - 7e-12
    values, _ = delay_post.figures(synthetic(6, rise, rise, clockb), codes=6)
    assert values["step_max_ps"] == pytest.approx(25, abs=0.5)
    assert values["spacing_error_ps"] == pytest.approx(7, abs=0.5)
    rise = 1.2e-9 + 15e-12 * np.arange(6)
    rise[2:] += 10e-12
    clockb = rise + 7e-12
    values, _ = delay_post.figures(synthetic(6, rise, rise, clockb), codes=6)
    assert values["step_max_ps"] == pytest.approx(25, abs=0.5)
    assert values["spacing_error_ps"] == pytest.approx(7, abs=0.5)


def test_delay_longer_than_a_period_is_not_folded():
    rise = 2.6e-9 + 15e-12 * np.arange(4)
    values, table = delay_post.figures(synthetic(4, rise), codes=4)
    assert table[:, 0] == pytest.approx(rise, abs=0.5e-12)
    assert values["delay_max_ps"] == pytest.approx(2645, abs=0.5)


def test_inverted_clock_is_seen():
    rise = 1.5e-9 + 15e-12 * np.arange(4)
    waves = synthetic(4, rise)
    waves["clock"] = SUPPLY - waves["clock"]
    values, _ = delay_post.figures(waves, codes=4)
    assert abs(values["delay_first_ps"] - 1500) > 400
    assert values["spacing_error_ps"] > 400


def divider_wave(codes, change):
    """The synthetic divider output after change() has moved, added or removed its edges."""
    stop = delay_post.SETTLE + codes * delay_post.WINDOW
    time = np.arange(0.0, stop, STEP)
    # edges run on past the record, so that a shifted edge leaves no gap at its end
    divided_edges = np.arange(1, int(stop / 2e-9) + 2) * 2e-9 + 0.3e-9
    return time, ramp_wave(time, np.sort(change(divided_edges)), 0.0, SUPPLY)


def test_steady_divider_has_no_errors():
    time, divided = divider_wave(6, lambda edges: edges)
    assert delay_post.divider_errors(time, divided, delay_post.SETTLE) == 0


def test_gained_divider_edges_are_counted():
    rise = 1.5e-9 + 15e-12 * np.arange(6)
    waves = synthetic(6, rise, divider_extra=20.9e-9)
    assert delay_post.divider_errors(waves["time"], waves["divided"], delay_post.SETTLE) == 2


def test_lost_divider_pulse_is_counted():
    time, divided = divider_wave(6, lambda edges: np.delete(edges, [9, 10]))
    assert delay_post.divider_errors(time, divided, delay_post.SETTLE) == 2


@pytest.mark.parametrize("shift", [-1e-9, 1e-9], ids=["gained_clock_edge", "lost_clock_edge"])
def test_slipped_count_is_counted_once(shift):
    time, divided = divider_wave(6, lambda edges: np.where(edges > 20e-9, edges + shift, edges))
    assert delay_post.divider_errors(time, divided, delay_post.SETTLE) == 1


def test_stopped_divider_is_counted():
    rise = 1.5e-9 + 15e-12 * np.arange(6)
    waves = synthetic(6, rise)
    waves["divided"] = np.where(waves["time"] > 18e-9, SUPPLY, waves["divided"])
    # edges from 18.3 ns to 30.3 ns every 2 ns are missing
    assert delay_post.divider_errors(waves["time"], waves["divided"], delay_post.SETTLE) == 7


def test_dead_divider_is_counted():
    time, divided = divider_wave(6, lambda edges: edges[edges < 5e-9])
    assert delay_post.divider_errors(time, divided, delay_post.SETTLE) >= 1


def test_missing_edges_fail():
    rise = 1.5e-9 + 15e-12 * np.arange(4)
    waves = synthetic(4, rise)
    waves["clock"] = np.where(waves["time"] > 17e-9, 0.0, waves["clock"])
    with pytest.raises(ValueError):
        delay_post.figures(waves, codes=4)


def test_garbled_and_missing_tables_fail(tmp_path):
    garbled = tmp_path / "delay_line.txt"
    garbled.write_text("time pad\n0 1 2\nnot numbers\n")
    with pytest.raises(ValueError):
        delay_post.read_named_table(garbled)
    for argument in (str(garbled), str(tmp_path / "absent.txt")):
        run = subprocess.run([sys.executable, "-m", "gabrel.delay_post", argument], capture_output=True, text=True)
        assert run.returncode != 0
        assert "step_max_ps" not in run.stdout
    run = subprocess.run([sys.executable, "-m", "gabrel.delay_post", "--ripple"], capture_output=True, text=True,
                         cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(delay_post.__file__).rsplit("/gabrel/", 1)[0]})
    assert run.returncode != 0


@pytest.mark.parametrize("wobbles", [
    {"100e6": (12e-12, 8e-12), "500e6": (20e-12, 26e-12)},
    {"100e6": (26e-12, 20e-12), "500e6": (8e-12, 12e-12)},
], ids=["worst_late_clkb", "worst_early_clk"])
def test_ripple_peak_to_peak(tmp_path, wobbles):
    rise = np.full(7, 1.5e-9)
    for tone, (clock_wobble, clockb_wobble) in wobbles.items():
        waves = synthetic(7, rise)
        stop = waves["time"][-1]
        pad_edges = np.arange(1, int(stop / 0.5e-9)) * 0.5e-9
        wave = np.sin(2 * np.pi * float(tone) * pad_edges)
        delay = 1.5e-9 + clock_wobble / 2 * wave
        delay_b = 1.5e-9 + clockb_wobble / 2 * wave
        waves["clock"] = ramp_wave(waves["time"], pad_edges + delay, 0.0, SUPPLY)
        waves["clock_b"] = SUPPLY - ramp_wave(waves["time"], pad_edges + delay_b, 0.0, SUPPLY)
        for net, share in zip(delay_post.CHAIN, delay_post_fractions()):
            swing = 0.15 if net == "pad" else 0.4
            waves[net] = ramp_wave(waves["time"], pad_edges + share * delay, -swing, swing)
        del waves["divided"]
        names = ["time"] + [name for name in waves if name != "time"]
        np.savetxt(tmp_path / f"ripple_{tone}.txt", np.column_stack([waves[name] for name in names]),
                   header=" ".join(names), comments="")
    values = delay_post.ripple_figures({"100mhz": tmp_path / "ripple_100e6.txt", "500mhz": tmp_path / "ripple_500e6.txt"})
    # clk rises every 1 ns, which samples the 100 MHz tone 5 % short of its peaks
    worst = {tone: max(pair) * 1e12 for tone, pair in wobbles.items()}
    assert values["ripple_delay_pp_100mhz_ps"] == pytest.approx(worst["100e6"], abs=2.0)
    assert values["ripple_delay_pp_500mhz_ps"] == pytest.approx(worst["500e6"], abs=1.0)
    assert values["ripple_delay_pp_ps"] == pytest.approx(26, abs=2.0)


def test_range_rise_fall_and_spacing_take_the_worst_in_either_order():
    base = 1.2e-9 + 15e-12 * np.arange(6)
    longer = base + np.linspace(0, 20e-12, 6)
    for rise, fall in ((base, longer), (longer, base)):
        values, _ = delay_post.figures(synthetic(6, rise, fall, fall), codes=6)
        assert values["range_ui"] == pytest.approx(75e-12 / 500e-12, abs=0.002)
        assert values["rise_fall_diff_ps"] == pytest.approx(20, abs=0.5)
        assert values["spacing_error_ps"] == pytest.approx(20, abs=0.5)
        assert values["delay_min_ps"] == pytest.approx(1200, abs=0.5)
        assert values["delay_max_ps"] == pytest.approx(1295, abs=0.5)


def delay_post_fractions():
    return FRACTIONS
