import numpy as np
import pytest

from gabrel import lane, lane_check, prbs, spice
from test_lane import word_waves

PATTERN = prbs.prbs(7, 400, 0x5A)
STREAM = np.concatenate([PATTERN[5:], PATTERN[:5]])[:24 * 8]
SETTLE = 4e-9


def both_counts(tmp_path, flip=(), settle=SETTLE, sync_fall=0.1e-9):
    times, waves = word_waves(STREAM, 24, flip=flip, sync_fall=sync_fall)
    checker = lane_check.check(times, waves, tmp_path, settle)
    edges, received, _ = lane.capture(times, waves)
    _, errors, offset = lane.compare(PATTERN, times, waves)
    expected, differing = lane_check.expected_errors(checker["words"], edges, received, PATTERN, offset)
    return checker, errors, expected, differing


def test_clean_stream_passes_the_checker(tmp_path):
    checker, errors, expected, differing = both_counts(tmp_path)
    assert 6 <= checker["words_checked"] <= 7
    assert (checker["checker_errors"], errors, expected, differing) == (0, 0, 0, 0)


def test_one_wrong_bit_costs_the_checker_three(tmp_path):
    checker, errors, expected, differing = both_counts(tmp_path, flip=(100,))
    assert errors == 1
    assert checker["checker_errors"] == expected == 3
    assert differing == 0


def test_neighbouring_wrong_bits_share_taps(tmp_path):
    checker, errors, expected, _ = both_counts(tmp_path, flip=(100, 101))
    assert errors == 2
    assert checker["checker_errors"] == expected == 4


def test_checker_and_compare_agree_on_the_start_up(tmp_path):
    checker, errors, expected, differing = both_counts(tmp_path / "before", flip=(10,), settle=12e-9, sync_fall=6e-9)
    assert (checker["checker_errors"], errors, expected, differing) == (0, 0, 0, 0)
    checker, errors, expected, differing = both_counts(tmp_path / "after", flip=(100,), settle=12e-9, sync_fall=6e-9)
    assert errors == 1
    assert checker["checker_errors"] == expected == 3
    assert differing == 0


def test_words_follow_the_bench_record_even_bit_first(tmp_path):
    checker, _, _, _ = both_counts(tmp_path)
    times, waves = word_waves(STREAM, 24)
    edges, received, _ = lane.capture(times, waves)
    instant, data, _ = checker["words"][0]
    start = 8 * int(np.argmin(np.abs(edges - instant)))
    assert data == list(received[start:start + 16])
    swapped = [(instant, list(np.asarray(data).reshape(-1, 2)[:, ::-1].reshape(-1)), 0)]
    _, differing = lane_check.expected_errors(swapped, edges, received, PATTERN, 0)
    assert differing == 1


def test_all_zero_words_count_from_the_third():
    edges = np.arange(12) * 4e-9
    received = np.zeros(96, dtype=np.uint8)
    pattern = np.zeros(127, dtype=np.uint8)
    words = [(edges[index], [0] * 16, 0) for index in (4, 6, 8, 10)]
    assert lane_check.expected_errors(words, edges, received, pattern, 0) == (4, 0)


def test_word_outside_the_record_fails():
    edges = np.arange(12) * 4e-9
    received = np.zeros(96, dtype=np.uint8)
    with pytest.raises(spice.SimulationError):
        lane_check.expected_errors([(2e-9, [0] * 16, 0)], edges, received, PATTERN, 0)
    with pytest.raises(spice.SimulationError):
        lane_check.expected_errors([(edges[1], [0] * 16, 0)], edges, received, PATTERN, 0)


def test_missing_net_fails(tmp_path):
    times, waves = word_waves(STREAM, 24)
    del waves["v(odd2)"]
    with pytest.raises(spice.SimulationError):
        lane_check.check(times, waves, tmp_path, SETTLE)


@pytest.mark.parametrize("text", [
    "word 31000 1a2b 0\nwords_checked = 1\n",
    "word 31000 1a2b 0\nwords_checked = 2\nchecker_errors = 0\n",
    "word 31000 1a2b 3\nwords_checked = 1\nchecker_errors = 0\n",
    "word 31000 1a2b\nwords_checked = 1\nchecker_errors = 0\n",
    "lane_check: garbled event line after 0 ps\n",
])
def test_garbled_replay_fails(text):
    with pytest.raises(spice.SimulationError):
        lane_check.read_replay(text)


def test_replay_reads_words():
    words, errors = lane_check.read_replay("word 31000 8001 2\nword 39000 0000 0\nwords_checked = 2\n"
                                           "checker_errors = 2\n")
    assert errors == 2
    assert words[0][0] == pytest.approx(31e-9)
    assert words[0][1] == [1] + [0] * 14 + [1]
