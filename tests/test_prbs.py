import numpy as np
import pytest

from gabrel import prbs, stimulus


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert prbs.longest_run(bits[:127]) == 7


def test_prbs7_recurrence():
    bits = prbs.prbs(7, 300, seed=0x55)
    assert np.all(bits[7:] == bits[1:-6] ^ bits[:-7])


def test_prbs31_recurrence():
    bits = prbs.prbs(31, 500, seed=12345)
    assert np.all(bits[31:] == bits[3:-28] ^ bits[:-31])


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def test_longest_run():
    assert prbs.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert prbs.longest_run([1] * 72 + [0]) == 72
    assert prbs.longest_run([]) == 0


def test_nrz_pwl_edges_centred_on_boundaries():
    times, values = stimulus.nrz_pwl([0, 1, 1, 0], 500e-12, 60e-12, -1.0, 1.0)
    assert list(values) == [-1, -1, 1, 1, -1, -1]
    assert times[1] == pytest.approx(470e-12)
    assert times[2] == pytest.approx(530e-12)
    assert times[3] == pytest.approx(1470e-12)
    assert times[-1] == pytest.approx(2000e-12)


def test_differential_swing(tmp_path):
    stimulus.differential_pwl(tmp_path / "p.pwl", tmp_path / "n.pwl", [1, 0], 500e-12, 60e-12, 0.6, 0.9)
    side_p = np.loadtxt(tmp_path / "p.pwl")
    side_n = np.loadtxt(tmp_path / "n.pwl")
    difference = side_p[:, 1] - side_n[:, 1]
    assert difference.max() - difference.min() == pytest.approx(0.6)
    assert difference[0] == pytest.approx(0.3)
    assert np.allclose((side_p[:, 1] + side_n[:, 1]) / 2, 0.9)
