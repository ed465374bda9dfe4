import numpy as np
import pytest

from gabrel import deser_post, prbs

VDD = 1.8


def square(time, edges, first=0):
    """Logic waveform toggling at edges, with 20 ps ramps."""
    values = np.full_like(time, float(first))
    state = first
    for edge in edges:
        state = 1 - state
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        values = np.where(time >= edge - 10e-12, state * ramp + (1 - state) * (1 - ramp), values)
    return VDD * values


def test_crossings_direction_and_time():
    time = np.linspace(0, 4e-9, 4001)
    wave = square(time, [1e-9, 3e-9])
    times, rising = deser_post.crossings(time, wave, VDD / 2)
    assert np.allclose(times, [1e-9, 3e-9], atol=1e-12)
    assert list(rising) == [True, False]


def test_align_counts_flipped_bits():
    sent = prbs.prbs(7, 60, 1)
    received = sent[7:47].copy()
    assert deser_post.align(sent, received) == (0, 7)
    received[[3, 20]] ^= 1
    assert deser_post.align(sent, received) == (2, 7)


def test_align_refuses_empty_or_long():
    with pytest.raises(ValueError):
        deser_post.align([0, 1], [])
    with pytest.raises(ValueError):
        deser_post.align([0, 1], [0, 1, 0])


def test_setup_and_hold_pick_the_worst_in_either_order():
    edges = np.array([1e-9, 2e-9])
    for changes in (np.array([0.3e-9, 1.6e-9]), np.array([0.4e-9, 1.3e-9])):
        setup = deser_post.setup_times(edges, changes, 1e-9)
        hold = deser_post.hold_times(edges, changes, 1e-9)
        assert np.allclose(sorted(setup), sorted([1e-9 - changes[0], 2e-9 - changes[1]]))
        assert np.isclose(hold[0], changes[1] - 1e-9)
    assert np.isclose(deser_post.setup_times(edges, np.array([0.3e-9, 1.6e-9]), 1e-9).min(), 0.4e-9)
    assert np.isclose(deser_post.setup_times(edges, np.array([0.4e-9, 1.3e-9]), 1e-9).min(), 0.6e-9)


def test_launch_delay_is_from_the_edge_before():
    edges = np.array([1e-9, 2e-9, 3e-9])
    assert np.allclose(deser_post.launch_delays(edges, np.array([1.2e-9, 2.35e-9])), [0.2e-9, 0.35e-9])


def test_stable_windows_between_groups():
    changes = np.array([1.0e-9, 1.05e-9, 1.1e-9, 5.0e-9, 5.02e-9, 8.9e-9])
    assert np.allclose(deser_post.stable_windows(changes, 0.5e-9), [3.9e-9, 3.88e-9])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(OSError):
        deser_post.read_named_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n1 2 3\n")
    with pytest.raises(ValueError):
        deser_post.read_named_table(garbled)


def bench_waves(flip=None, even_word_late=0.0, odd_next_late=0.0, odd_bit_at=1.05e-9, odd_skew=0.0):
    """Waveforms of an ideal bench run with known timing: clk rises at 0.25 ns + k ns, clkb half a period later."""
    time = np.arange(0, 60e-9, 5e-12)
    clock = np.arange(0.25e-9, 60e-9, 0.5e-9)
    waves = {"time": time, "v(clk)": square(time, clock)}
    waves["v(clkb)"] = square(time, np.arange(0.25e-9, 60e-9, 0.5e-9), first=1)
    waves["v(clk250)"] = square(time, np.arange(0.3e-9, 60e-9, 2e-9))
    sent = prbs.prbs(7, 130, 1).copy()
    if flip is not None:
        sent[flip] ^= 1
    for path, offset, change in (("even", 0, 0.5e-9 + even_word_late), ("odd", 1, 1.0e-9)):
        for bit in range(4):
            values = [sent[8 * k + 2 * bit + offset] for k in range(15)]
            skew = {("even", 3): 0.4e-9, ("odd", 3): odd_skew}.get((path, bit), 0.0)
            edges = [change + skew + 4e-9 * (k - 1) for k in range(1, 15) if values[k] != values[k - 1]]
            waves[f"v({path}{bit})"] = square(time, edges, first=values[0])
    waves["v(bit_even)"] = square(time, np.arange(0.45e-9, 60e-9, 2e-9))
    waves["v(bit_odd)"] = square(time, np.arange(odd_bit_at, 60e-9, 2e-9))
    for path in ("even", "odd"):
        start = 0.25e-9 if path == "even" else 0.75e-9
        for k in range(3):
            waves[f"v(xdeser_{path}.shift{k})"] = square(time, np.arange(start + 0.35e-9, 60e-9, 1e-9))
        for k in range(4):
            late = 0.6e-9 if path == "even" else 0.55e-9 + odd_next_late
            waves[f"v(xdeser_{path}.next{k})"] = square(time, np.arange(start + late, 60e-9, 4e-9))
    return waves, prbs.prbs(7, 130, 1)


def test_bench_figures_known_answer():
    waves, sent = bench_waves()
    result = deser_post.figures(waves, sent, 10e-9)
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 96
    assert result["sampler_delay_ps"] == pytest.approx(300, abs=3)
    assert result["register_setup_ps"] == pytest.approx(400, abs=3)
    assert result["register_hold_ps"] == pytest.approx(200, abs=3)
    assert result["word_setup_ps"] == pytest.approx(1300, abs=3)
    assert result["word_hold_ps"] == pytest.approx(2200, abs=3)
    assert result["setup_margin_ps"] == pytest.approx(400, abs=3)
    assert result["word_valid_ns"] == pytest.approx(3.6, abs=0.01)


def test_bench_figures_worst_from_either_path_and_errors():
    waves, sent = bench_waves(odd_next_late=-0.25e-9)
    assert deser_post.figures(waves, sent, 10e-9)["register_setup_ps"] == pytest.approx(400, abs=3)
    waves, sent = bench_waves(odd_next_late=0.1e-9)
    assert deser_post.figures(waves, sent, 10e-9)["register_setup_ps"] == pytest.approx(350, abs=3)
    waves, sent = bench_waves(flip=[40, 77])
    assert deser_post.figures(waves, sent, 10e-9)["bit_errors"] == 2
    waves, sent = bench_waves(even_word_late=1.0e-9)
    result = deser_post.figures(waves, sent, 10e-9)
    assert result["word_setup_ps"] == pytest.approx(400, abs=3)
    assert result["word_valid_ns"] == pytest.approx(3.6, abs=0.01)


def test_sampler_delay_and_hold_take_the_worse_path_in_either_order():
    waves, sent = bench_waves()
    result = deser_post.figures(waves, sent, 10e-9)
    assert result["sampler_delay_ps"] == pytest.approx(300, abs=3)
    assert result["register_hold_ps"] == pytest.approx(200, abs=3)
    waves, sent = bench_waves(odd_bit_at=0.85e-9)
    result = deser_post.figures(waves, sent, 10e-9)
    assert result["sampler_delay_ps"] == pytest.approx(200, abs=3)
    assert result["register_hold_ps"] == pytest.approx(100, abs=3)


def test_word_window_and_setup_margin_take_the_worst_in_either_order():
    waves, sent = bench_waves(odd_skew=0.45e-9)
    assert deser_post.figures(waves, sent, 10e-9)["word_valid_ns"] == pytest.approx(3.55, abs=0.01)
    waves, sent = bench_waves(even_word_late=1.1e-9)
    result = deser_post.figures(waves, sent, 10e-9)
    assert result["word_setup_ps"] == pytest.approx(300, abs=3)
    assert result["setup_margin_ps"] == pytest.approx(300, abs=3)


def test_bench_figures_refuse_a_dead_clock():
    waves, sent = bench_waves()
    waves["v(clk250)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        deser_post.figures(waves, sent, 10e-9)
