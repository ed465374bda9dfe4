import argparse
import os
import sys
from pathlib import Path

import numpy as np

# the deck's trace source: open-circuit differential pulse through 50 ohm a side
UNIT = 500e-12
EDGE = 60e-12
AMPLITUDE = 1.0
START = 1e-9


class InputError(Exception):
    pass


def read_columns(path, count):
    """Numeric columns of a wrdata file, skipping its header line."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if rows or number > 1:
                raise InputError(f"{path}:{number}: not a number")
            continue
        if len(values) != count:
            raise InputError(f"{path}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 8:
        raise InputError(f"{path}: too few rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: scale not increasing")
    return table


def read_s21(path):
    """Frequency and complex S21 on a uniform grid that starts at (nearly) zero."""
    table = read_columns(path, 3)
    frequency = table[:, 0]
    step = (frequency[-1] - frequency[0]) / (len(frequency) - 1)
    if frequency[0] > 1e-3 * step or np.max(np.abs(np.diff(frequency) - step)) > 1e-6 * step:
        raise InputError(f"{path}: frequencies must be a uniform grid from zero")
    return frequency, table[:, 1] + 1j * table[:, 2]


def source_spectrum(frequency, unit=UNIT, edge=EDGE, amplitude=AMPLITUDE, start=START):
    """Spectrum of a trapezoidal pulse: width unit at 50%, linear edges of the given 0 to 100% time."""
    centre = start + (unit + edge) / 2
    return amplitude * unit * np.sinc(frequency * unit) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_response(frequency, s21, **pulse):
    """Time and far-end voltage of a matched port driven by the pulse through its source impedance."""
    step = frequency[1] - frequency[0]
    spectrum = s21 * source_spectrum(frequency - frequency[0], **pulse) / 2
    count = 2 * (len(frequency) - 1)
    voltage = np.fft.irfft(spectrum, count) * count * step
    time = np.arange(count) / (count * step)
    return time, voltage


def pulse_error(frequency, s21, time, voltage, **pulse):
    """Largest difference of the transient from the pulse response over the response's peak, in %."""
    reference_time, reference = pulse_response(frequency, s21, **pulse)
    time = np.asarray(time, dtype=float)
    spacing = reference_time[1] - reference_time[0]
    if time[0] > reference_time[0] or time[-1] < reference_time[-1]:
        raise InputError(f"transient covers {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"not the whole window {reference_time[0]:.4g} to {reference_time[-1]:.4g} s")
    if np.max(np.diff(time)) > 1.001 * spacing:
        raise InputError(f"transient has a gap of {np.max(np.diff(time)):.4g} s, wider than the response's {spacing:.4g} s")
    transient = np.interp(reference_time, time, voltage)
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise InputError("pulse response is zero")
    return 100 * np.max(np.abs(transient - reference)) / peak


def main():
    parser = argparse.ArgumentParser(description="transient pulse of the trace against the inverse FFT of its S21")
    parser.add_argument("--s21", default="s21.txt")
    parser.add_argument("--pulse", default="pulse.txt")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequency, s21 = read_s21(folder / args.s21)
        table = read_columns(folder / args.pulse, 2)
        error = pulse_error(frequency, s21, table[:, 0], table[:, 1])
    except InputError as problem:
        print(f"pulse_check: {problem}", file=sys.stderr)
        return 1
    print(f"pulse_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
