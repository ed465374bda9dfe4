import numpy as np
import pytest

from gabrel import lane


def test_pick_phase_lands_on_centre_modulo_a_unit():
    codes = [0, 63]
    delays = [100e-12, 100e-12 + 63 * 17e-12]
    code, miss = lane.pick_phase(codes, delays, 100e-12 + 20 * 17e-12 + 500e-12)
    assert code == 20
    assert abs(miss) < 1e-15


def test_pick_phase_prefers_smaller_miss_either_side():
    codes = [0, 10]
    for delays, expected in (([0.0, 100e-12], 3), ([100e-12, 0.0], 7)):
        code, miss = lane.pick_phase(codes, delays, 31e-12)
        assert code == expected
        assert miss == pytest.approx(-1e-12, abs=1e-15)


def test_code_nets_offset_binary():
    offset, phase = lane.code_nets(64, 5)
    assert offset[:15] == ["high"] * 8 + ["low"] * 7
    assert offset[15:] == ["low"] * 3
    assert phase == ["high"] * 5 + ["low"] * 58
    offset, phase = lane.code_nets(13, 0)
    assert offset[:15] == ["high"] + ["low"] * 14
    assert offset[15:] == ["high", "low", "high"]
    assert phase == ["low"] * 63
    assert lane.code_nets(0, 63)[1] == ["high"] * 63


def test_phase_steps_group_units_by_window():
    lines, phase = lane.phase_steps([0, 16, 63], [0.0, 8e-9, 13e-9])
    assert phase[:16] == ["phase_step1"] * 16
    assert phase[16:] == ["phase_step2"] * 47
    assert len(lines) == 4
    lines, phase = lane.phase_steps([4, 8], [0.0, 5e-9])
    assert phase[:4] == ["high"] * 4 and phase[4:8] == ["phase_step1"] * 4 and phase[8] == "low"


def test_pick_phase_skips_codes_that_lost_edges():
    codes = [0, 21, 42, 63]
    delays = [0.0, 21 * 17e-12, 42 * 17e-12, float("nan")]
    code, miss = lane.pick_phase(codes, delays, 50 * 17e-12)
    assert code == 21
    assert miss == pytest.approx(7e-12, abs=1e-15)
    code, _ = lane.pick_phase(codes, delays, 30 * 17e-12)
    assert code == 30
