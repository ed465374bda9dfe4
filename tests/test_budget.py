import math

import pytest

from gabrel import budget


def test_q_function_known_values():
    assert budget.q_function(0.0) == pytest.approx(0.5)
    assert budget.q_function(1.0) == pytest.approx(0.158655, rel=1e-5)
    assert budget.q_function(7.034) == pytest.approx(1.0e-12, rel=0.01)
    assert budget.inverse_q(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_log10_q_continues_where_q_underflows():
    assert budget.log10_q(5.0) == pytest.approx(math.log10(budget.q_function(5.0)), abs=1e-9)
    assert budget.log10_q(29.9) == pytest.approx(budget.log10_q(30.1) + (30.1 ** 2 - 29.9 ** 2) / 2 / math.log(10),
                                                 abs=0.01)
    assert budget.log10_q(40.0) < -300


def test_log10_error_rate_adds_both_sides():
    rate = budget.log10_error_rate(5e-3, 5e-12, 1e-3, 1e-12)
    assert rate == pytest.approx(math.log10(2 * budget.q_function(5.0)), abs=1e-9)
    assert budget.rate_text(math.log10(2.5e-40)) == "2.50e-40"


def test_inverse_q_refuses_a_probability_out_of_range():
    with pytest.raises(ValueError):
        budget.inverse_q(0.7)


def test_ktc_of_one_picofarad():
    assert budget.ktc_noise(1e-12, 300.0) == pytest.approx(64.4e-6, rel=2e-3)
    assert budget.ktc_noise(0.25e-12, 300.0) == pytest.approx(128.7e-6, rel=2e-3)
    with pytest.raises(ValueError):
        budget.ktc_noise(0.0)


def test_stated_noise_and_jitter_are_the_sum_of_their_terms():
    noise = math.sqrt(sum(value ** 2 for value in budget.noise_terms().values()))
    assert budget.model_noise_mv() == pytest.approx(noise * 1e3)
    assert 0.3 < budget.model_noise_mv() < 0.6
    assert 1.0 < budget.model_jitter_ps() < 1.3


def test_error_rate_takes_the_ripple_off_each_margin():
    # 7.034 sigma left on the timing side, the voltage side far away
    rate = budget.error_rate(1.0, 100e-12, 1e-3, 1e-12, ripple_pp=0.2, timing_per_volt=(100e-12 - 7.034e-12) / 0.1)
    assert rate == pytest.approx(1e-12, rel=0.02)
    rate = budget.error_rate(10e-3, 1e-9, 1e-3, 1e-12, ripple_pp=0.1, offset_per_volt=0.1)
    assert rate == pytest.approx(budget.q_function(5.0), rel=1e-6)


def test_ripple_tolerance_known_answer():
    tolerance, capped = budget.ripple_tolerance(1.0, 100e-12, 1e-3, 1e-12, 0.0, 0.5e-9)
    assert not capped
    assert tolerance == pytest.approx(2 * (100e-12 - 7.034e-12) / 0.5e-9, rel=1e-3)


def test_ripple_tolerance_takes_the_worse_side_in_either_order():
    voltage_limited = 2 * (20e-3 - 7.034e-3) / 0.2
    timing_limited = 2 * (100e-12 - 7.034e-12) / 1e-9
    assert budget.ripple_tolerance(20e-3, 100e-12, 1e-3, 1e-12, 0.2, 0.1e-9)[0] == pytest.approx(voltage_limited, rel=1e-3)
    assert budget.ripple_tolerance(20e-3, 100e-12, 1e-3, 1e-12, 0.01, 1e-9)[0] == pytest.approx(timing_limited, rel=1e-3)


def test_ripple_tolerance_capped_at_the_limit():
    assert budget.ripple_tolerance(1.0, 1e-9, 1e-3, 1e-12, 0.0, 0.0) == (budget.RIPPLE_LIMIT, True)


def test_ripple_tolerance_zero_when_the_quiet_lane_misses():
    assert budget.ripple_tolerance(3e-3, 100e-12, 1e-3, 1e-12, 0.1, 1e-9) == (0.0, False)


RUN = "\n".join(["trained = 1", "phase_code = 2", "trim_code = 64", "eye_width_ui = 0.800"]
                + [f"contour {p} {72 if p == 2 else 70} {58 if p == 2 else 60}" for p in range(64)])
PARAMS = {"dac_unit_v": [12.0e-3]}


def test_margins_from_a_run():
    voltage, timing = budget.margins(RUN, PARAMS)
    assert voltage == pytest.approx(5 * 1.5e-3)
    assert timing == pytest.approx(200e-12)


def test_margins_refuse_an_untrained_or_garbled_run():
    with pytest.raises(ValueError):
        budget.margins(RUN.replace("trained = 1", "trained = 0"), PARAMS)
    with pytest.raises(ValueError):
        budget.margins(RUN.replace("eye_width_ui = 0.800", "eye_width_ui = open"), PARAMS)
    with pytest.raises(ValueError):
        budget.margins(RUN.replace("contour 2 72 58", ""), PARAMS)
