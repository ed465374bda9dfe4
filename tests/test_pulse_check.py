import numpy as np
import pytest

from gabrel import pulse_check

TAU = 100e-12
STEP = 50e6
FREQUENCY = np.arange(1001) * STEP


def ramp(time):
    """Response of a first-order low pass to a unit-slope ramp that starts at zero."""
    time = np.maximum(time, 0)
    return time - TAU * (1 - np.exp(-time / TAU))


def low_pass_pulse(time, unit=500e-12, edge=60e-12, amplitude=1.0, start=1e-9):
    slope = amplitude / edge
    return slope * (ramp(time - start) - ramp(time - start - edge) - ramp(time - start - unit) + ramp(time - start - unit - edge))


def low_pass_s21():
    # a matched source halves the open-circuit voltage, so S21 is twice the low pass
    return 2 / (1 + 2j * np.pi * FREQUENCY * TAU)


def transient_time():
    uneven = np.cumsum(np.where(np.arange(5100) % 3 == 0, 2e-12, 5e-12))
    return np.concatenate(([0.0], uneven))


def write_s21(path, frequency, s21):
    lines = [" frequency sdd21 sdd21"] + [f" {f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, s21)]
    path.write_text("\n".join(lines) + "\n")


def write_pulse(path, time, voltage):
    lines = [" time trace_pulse"] + [f" {t:.10e} {v:.10e}" for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")


def test_response_matches_closed_form():
    time, voltage = pulse_check.pulse_response(FREQUENCY, low_pass_s21())
    expected = low_pass_pulse(time)
    assert np.max(expected) == pytest.approx(1 - (TAU / 60e-12) * np.exp(-5) * (np.exp(0.6) - 1), abs=2e-4)
    assert np.max(np.abs(voltage - expected)) < 0.005 * np.max(expected)


def test_matching_transient_gives_small_error():
    time = transient_time()
    assert pulse_check.pulse_error(FREQUENCY, low_pass_s21(), time, low_pass_pulse(time)) < 0.5


@pytest.mark.parametrize(
    "change, least",
    [
        (lambda time: 2 * low_pass_pulse(time), 90),
        (lambda time: -low_pass_pulse(time), 190),
        (lambda time: low_pass_pulse(time, start=1.06e-9), 30),
        (lambda time: low_pass_pulse(time, edge=120e-12), 10),
        (lambda time: low_pass_pulse(time, unit=440e-12), 30),
    ],
    ids=["double", "sign", "late_edge", "slow_edge", "short_pulse"],
)
def test_wrong_transient_is_caught(change, least):
    time = transient_time()
    assert pulse_check.pulse_error(FREQUENCY, low_pass_s21(), time, change(time)) > least


@pytest.mark.parametrize("place", [1.2e-9, 8e-9])
def test_largest_error_is_found_early_or_late(place):
    time = transient_time()
    voltage = low_pass_pulse(time)
    voltage = voltage + np.where(np.abs(time - place) < 20e-12, 0.1, 0.0) + np.where(np.abs(time - (9.2e-9 - place)) < 20e-12, 0.05, 0.0)
    error = pulse_check.pulse_error(FREQUENCY, low_pass_s21(), time, voltage)
    assert error == pytest.approx(100 * 0.1 / np.max(low_pass_pulse(time)), abs=1.0)


@pytest.mark.parametrize("keep", [(0.0, 0.5e-9), (0.0, 15e-9), (1.5e-9, 25e-9)], ids=["cut_at_half_ns", "cut_late", "late_start"])
def test_short_transient_fails(keep):
    time = transient_time()
    inside = (time >= keep[0]) & (time <= keep[1])
    with pytest.raises(pulse_check.InputError):
        pulse_check.pulse_error(FREQUENCY, low_pass_s21(), time[inside], low_pass_pulse(time[inside]))


def test_transient_with_a_hole_fails():
    time = transient_time()
    kept = (time < 3e-9) | (time > 3.1e-9)
    with pytest.raises(pulse_check.InputError):
        pulse_check.pulse_error(FREQUENCY, low_pass_s21(), time[kept], low_pass_pulse(time[kept]))


def test_main_prints_error(tmp_path, monkeypatch, capsys):
    time = transient_time()
    write_s21(tmp_path / "s21.txt", FREQUENCY + 1, low_pass_s21())
    write_pulse(tmp_path / "pulse.txt", time, low_pass_pulse(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pulse_check"])
    assert pulse_check.main() == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "pulse_error_pct"
    assert float(value) < 0.5


@pytest.mark.parametrize("damage", ["missing_s21", "missing_pulse", "text", "columns", "empty", "uneven", "nan", "cut_short"])
def test_bad_input_fails(tmp_path, monkeypatch, damage):
    time = transient_time()
    frequency = FREQUENCY.copy()
    if damage == "uneven":
        frequency[500] += 0.3 * STEP
    write_s21(tmp_path / "s21.txt", frequency, low_pass_s21())
    write_pulse(tmp_path / "pulse.txt", time, low_pass_pulse(time))
    if damage == "missing_s21":
        (tmp_path / "s21.txt").unlink()
    if damage == "missing_pulse":
        (tmp_path / "pulse.txt").unlink()
    if damage == "text":
        lines = (tmp_path / "pulse.txt").read_text().splitlines()
        lines[100] = lines[100].split()[0] + " garbage"
        (tmp_path / "pulse.txt").write_text("\n".join(lines))
    if damage == "columns":
        lines = (tmp_path / "s21.txt").read_text().splitlines()
        lines[10] = " ".join(lines[10].split()[:2])
        (tmp_path / "s21.txt").write_text("\n".join(lines))
    if damage == "empty":
        (tmp_path / "pulse.txt").write_text("")
    if damage == "cut_short":
        write_pulse(tmp_path / "pulse.txt", time[time <= 0.5e-9], low_pass_pulse(time[time <= 0.5e-9]))
    if damage == "nan":
        lines = (tmp_path / "pulse.txt").read_text().splitlines()
        lines[50] = lines[50].split()[0] + " nan"
        (tmp_path / "pulse.txt").write_text("\n".join(lines))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["pulse_check"])
    assert pulse_check.main() != 0
