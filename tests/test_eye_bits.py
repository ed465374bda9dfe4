import numpy as np
import pytest

from gabrel import bits, eye, prbs

UNIT = 500e-12


def waveform(pattern, amplitude=0.2, skew=0.0, latency=2.3, ramp=100e-12, step=2e-12, weak=1.0):
    """NRZ with linear edges centred on the boundaries; rising edges late and falling edges early by skew."""
    levels = np.where(pattern > 0, amplitude, -amplitude).astype(float)
    after_zero = np.concatenate([[False], (pattern[1:] > 0) & (pattern[:-1] == 0)])
    levels[after_zero] *= weak
    times = np.arange(0, (len(pattern) + latency + 2) * UNIT, step)
    values = np.full(times.shape, levels[0])
    for index in range(1, len(pattern)):
        if levels[index] == levels[index - 1]:
            continue
        shift = skew if levels[index] > levels[index - 1] else -skew
        boundary = (index + latency) * UNIT + shift
        share = np.clip((times - boundary) / ramp + 0.5, 0, 1)
        values = np.where(times >= boundary - ramp / 2, levels[index - 1] + share * (levels[index] - levels[index - 1]), values)
    return times, values


def test_clean_eye_is_full_height_and_width():
    pattern = prbs.prbs(7, 127)
    times, values = waveform(pattern)
    result = eye.measure(times, values, UNIT, 0.0, pattern, (0, 5), phases=250)
    assert result["height"] == pytest.approx(0.4, rel=0.01)
    assert result["width"] == pytest.approx(1.0, abs=0.02)
    assert result["centre"] == pytest.approx(2.3 + 0.5, abs=0.05)


def test_skew_and_weak_ones_close_the_eye():
    pattern = prbs.prbs(7, 127)
    times, values = waveform(pattern, skew=50e-12)
    result = eye.measure(times, values, UNIT, 0.0, pattern, (0, 5), phases=250)
    assert result["height"] == pytest.approx(0.4, rel=0.01)
    assert result["width"] == pytest.approx(0.8, abs=0.02)
    times, values = waveform(pattern, weak=0.8)
    result = eye.measure(times, values, UNIT, 0.0, pattern, (0, 5), phases=250)
    assert result["height"] == pytest.approx(0.36, rel=0.02)


def test_inverted_waveform_has_no_eye():
    pattern = prbs.prbs(7, 127)
    times, values = waveform(pattern)
    result = eye.measure(times, -values, UNIT, 0.0, pattern, (0, 1), phases=100)
    assert result["width"] == 0.0
    assert result["height"] < 0


def test_inner_height_picks_worst_in_either_order():
    carried = np.array([1, 1, 0, 0])
    for order in ([0.5, 0.3, -0.2, -0.4], [0.3, 0.5, -0.4, -0.2]):
        folded = np.array(order)[:, None]
        assert inner_height_value(folded, carried) == pytest.approx(0.5)


def inner_height_value(folded, carried):
    return float(eye.inner_height(folded, carried)[0])


def test_open_width_takes_the_wider_run_in_either_order():
    carried = np.array([1, 0])
    narrow_then_wide = np.array([-1, 1, 1, -1, -1, 1, 1, 1, 1, -1], dtype=float)
    for good, centre in ((narrow_then_wide, 0.7), (narrow_then_wide[::-1], 0.3)):
        assert eye.open_width(np.vstack([good, -good]), carried) == pytest.approx((0.4, centre))


def test_short_or_one_sided_input_fails():
    pattern = prbs.prbs(7, 127)
    times, values = waveform(pattern)
    with pytest.raises(ValueError):
        eye.measure(times[:500], values[:500], UNIT, 0.0, pattern, (0, 1))
    with pytest.raises(ValueError):
        eye.inner_height(np.ones((3, 4)), np.ones(3))


def test_align_finds_offset_and_counts_errors():
    sent = prbs.prbs(7, 127)
    received = sent[(40 + np.arange(200)) % 127].copy()
    assert bits.align(received, sent) == (40, 0)
    received[[3, 150]] ^= 1
    assert bits.align(received, sent) == (40, 2)


def test_align_rejects_empty():
    with pytest.raises(ValueError):
        bits.align([], prbs.prbs(7, 127))


def test_interleave_even_first():
    even = np.array([[1, 1, 0, 0]])
    odd = np.array([[0, 1, 1, 0]])
    assert list(bits.interleave(even, odd)) == [1, 0, 1, 1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        bits.interleave(even, odd[:, :3])


def test_falling_edges_and_sample():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.8, 0.0, 1.8, 1.8, 0.0])
    assert np.allclose(bits.falling_edges(times, values, 0.9), [0.5, 3.5])
    assert np.allclose(bits.sample(times, values, [0.5, 2.5]), [0.9, 1.8])
    with pytest.raises(ValueError):
        bits.sample(times, values, [5.0])
    with pytest.raises(ValueError):
        bits.sample(times[::-1], values, [1.0])
