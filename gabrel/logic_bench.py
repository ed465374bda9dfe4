import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import prbs

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.params"
END_PARAMETERS = ROOT / "tests" / "cases" / "model_ff.params"
HOST = ROOT / "tb" / "host_tx.sv"
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
UNIT = 500e-12
SEED = 1
SKEWS = 8
PARALLEL = 2
TIMEOUT = 600

VERDICT = re.compile(r"^verdict (\S+) (pass|fail) (\d+)$")
UNKNOWN = re.compile(r"^reset_unknown_outputs = (\d+)$")


class BenchError(Exception):
    pass


def read_parameters(path):
    """The model's parameter file as name -> list of words; every numeric key this bench uses must be there."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            values[words[0]] = words[1:]
    numbers = {}
    for key in ("latch_up_v", "latch_down_v", "dac_lsb_v", "dac_unit_v", "step_dt", "step_response"):
        if not values.get(key):
            raise BenchError(f"parameter file {path} has no {key}")
        try:
            numbers[key] = np.array([float(word) for word in values[key]])
        except ValueError:
            raise BenchError(f"parameter file {path}: {key} is not numeric") from None
    return numbers


def threshold_shift(code, lsb, unit):
    """Shift of both thresholds toward negative at an offset code, against code 64."""
    return (code // 8 - 8) * unit + (code % 8) * lsb


def trim_code(up, down, lsb, unit):
    """The code, interpolated, at which the DAC centres the two thresholds."""
    middle = (up + down) / 2
    shifts = np.array([threshold_shift(code, lsb, unit) for code in range(128)])
    if np.any(np.diff(shifts) <= 0):
        raise BenchError("the offset DAC is not monotonic in the parameter file")
    if not shifts[0] <= middle <= shifts[-1]:
        raise BenchError("the thresholds' midpoint lies outside the DAC's range")
    return float(np.interp(middle, shifts, np.arange(128)))


def weakest_pulse(step_dt, step_response, order=7):
    """Smallest peak, in the direction of its edge, of any pulse at the latch input over one UI after the edge."""
    step_dt = float(step_dt)
    step_response = np.asarray(step_response, dtype=float)
    if step_dt <= 0 or step_response.size < 2:
        raise BenchError("step response needs a positive step_dt and two points")
    period = (1 << order) - 1
    levels = 2.0 * prbs.prbs(order, 3 * period).astype(float) - 1.0
    samples = int(round(UNIT / step_dt))
    if samples < 2 or abs(samples * step_dt - UNIT) > 1e-3 * UNIT:
        raise BenchError("step_dt must divide the unit interval")
    length = levels.size * samples
    wave = np.zeros(length)
    for k in range(1, levels.size):
        change = (levels[k] - levels[k - 1]) / 2
        if change:
            start = k * samples
            span = min(step_response.size, length - start)
            wave[start:start + span] += change * step_response[:span]
            wave[start + span:] += change * step_response[-1]
    # the pulse arrives after the channel's delay, taken where the step first reaches a tenth of its peak
    arrival = int(np.argmax(np.abs(step_response) >= 0.1 * np.max(np.abs(step_response))))
    weakest = None
    for k in range(period, 2 * period):
        if levels[k] != levels[k - 1]:
            start = k * samples + arrival
            peak = np.max(levels[k] * wave[start:start + samples])
            weakest = peak if weakest is None else min(weakest, peak)
    if weakest is None:
        raise BenchError("no edge in the pattern")
    return float(weakest)


def expectations(path):
    numbers = read_parameters(path)
    up, down = numbers["latch_up_v"][0], numbers["latch_down_v"][0]
    lsb, unit = numbers["dac_lsb_v"][0], numbers["dac_unit_v"][0]
    if not up > down or lsb <= 0:
        raise BenchError("parameter file needs latch_up_v above latch_down_v and a positive dac_lsb_v")
    hysteresis = (up - down) / 2
    pulse = weakest_pulse(numbers["step_dt"][0], numbers["step_response"])
    half_width = min(hysteresis, pulse - hysteresis) / lsb
    return {
        "expected_trim": trim_code(up, down, lsb, unit),
        "expected_half_width": float(half_width),
        "half_width_tolerance": float(1.0 + 0.25 * abs(half_width)),
        "hysteresis_v": float(hysteresis),
        "weakest_pulse_v": pulse,
    }


def cases(expected, path=PARAMETERS):
    """The fixed cases, all on the parameter file whose expectations they are given."""
    common = [f"+params={path}", f"+seed={SEED}"]
    listed = [
        ("train_prbs7", []),
        ("train_prbs31", []),
        ("calibration_fails", ["+offset_mv=300"]),
        ("latch_start_one", ["+latch_start=1", f"+expected_trim={expected['expected_trim']:.3f}"]),
        ("dead_pad", ["+dead=1"]),
        ("late_host", []),
        ("steps_in_traffic", []),
        ("eye_scan", [f"+expected_half_width={expected['expected_half_width']:.3f}",
                      f"+half_width_tolerance={expected['half_width_tolerance']:.3f}"]),
        ("registers", []),
    ]
    return [(name, [f"+case={name}"] + common + extra) for name, extra in listed]


def probe_case(path=END_PARAMETERS):
    """Training at no skew on the file of the end-run case, whose pass map places that case's skew."""
    return ("train_prbs7_ff", ["+case=train_prbs7_ff", f"+params={path}", f"+seed={SEED}"])


def skew_cases(sweep_skew, end_skew, path=PARAMETERS, end_path=END_PARAMETERS):
    """The end-run case skew_0 on its own file, then skew_1 to skew_8 a UI / 8 apart over a whole UI.

    skew_0 puts the closed part of the eye in the middle of the phase range. That leaves no passing run clear of
    both ends only when the range is at most 2 - g UI, g the closed part in UI, which the tt range of
    1.95 UI never is; the ff file's range, 1.82 UI, is shorter.
    """
    listed = [("skew_0", ["+case=skew_0", f"+skew_ps={end_skew % UNIT * 1e12:.1f}", f"+params={end_path}",
                          f"+seed={SEED}", "+expect_end_rule=1"])]
    for index in range(1, SKEWS + 1):
        skew = (sweep_skew + index * UNIT / SKEWS) % UNIT * 1e12
        listed.append((f"skew_{index}", [f"+case=skew_{index}", f"+skew_ps={skew:.1f}", f"+params={path}",
                                         f"+seed={SEED}"]))
    return listed


def pass_map(text):
    found = re.findall(r"^pass_map = ([0-9a-fA-F]{16})$", text, re.M)
    if len(found) != 1:
        return None
    value = int(found[0], 16)
    return [bool(value >> code & 1) for code in range(64)]


def end_skew(passes, codes, delays):
    """Skew that moves the middle of the closed part of the eye, seen at no skew, to the middle of the phase range.

    Returns None when the map shows no closed part clear of both ends. A later skew needs a longer delay for the
    same sampling instant, so the closed part moves toward lower codes as the skew grows.
    """
    if passes is None:
        return None
    closed = []
    start = None
    for code in range(65):
        failing = code < 64 and not passes[code]
        if failing and start is None:
            start = code
        elif not failing and start is not None:
            if start > 0 and code < 64:
                closed.append((start + code - 1) / 2)
            start = None
    if not closed:
        return None
    delay = np.interp(closed[0], codes, delays)
    middle = np.interp(31.5, codes, delays)
    return float((delay - middle) % UNIT)


def clock_table(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            values[words[0]] = words[1:]
    try:
        codes = np.array([float(word) for word in values["clock_codes"]])
        delays = np.array([float(word) for word in values["clock_delay_s"]])
    except (KeyError, ValueError):
        raise BenchError("parameter file has no numeric clock_codes and clock_delay_s") from None
    if codes.size < 2 or codes.size != delays.size or np.any(np.diff(codes) <= 0):
        raise BenchError("clock_codes and clock_delay_s must be equal lists in code order")
    return codes, delays


def model_sources():
    sources = sorted((ROOT / "model").glob("*.sv"))
    if not sources:
        raise BenchError("no model sources in model/")
    packages = [path for path in sources if re.search(r"^\s*package\b", path.read_text(), re.M)]
    return packages + [path for path in sources if path not in packages]


def compile_bench(work):
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no sources in rtl/")
    builds = {
        "bench.vvp": [ROOT / "tb" / "logic_bench.sv", HOST] + model_sources() + rtl,
        "reset.vvp": [ROOT / "tb" / "reset_test.sv"] + rtl,
    }
    for output, sources in builds.items():
        command = [IVERILOG, "-g2012", "-o", str(work / output)] + [str(path) for path in sources]
        result = subprocess.run(command, capture_output=True, text=True, cwd=work)
        (work / f"{output}.compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed for {output}:\n{result.stderr[-2000:]}")


def run(work, compiled, arguments, log):
    """One vvp run: its exit code, its output and the CPU seconds it took."""
    with open(work / log, "w") as output:
        process = subprocess.Popen([VVP, "-n", str(work / compiled)] + arguments, stdout=output,
                                   stderr=subprocess.STDOUT, cwd=work)
        killed = threading.Event()
        timer = threading.Timer(TIMEOUT, lambda: (killed.set(), process.kill()))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if killed.is_set():
        raise BenchError(f"{log} ran past {TIMEOUT} s")
    return process.returncode, (work / log).read_text(), usage.ru_utime + usage.ru_stime


def verdict(name, returncode, text):
    """A case's verdict line: True for pass, False for fail; anything else cannot be judged."""
    found = [match for match in (VERDICT.match(line.strip()) for line in text.splitlines()) if match]
    if returncode != 0:
        raise BenchError(f"case {name} exited with {returncode}")
    if len(found) != 1 or found[0].group(1) != name:
        raise BenchError(f"case {name} printed no single verdict of its own")
    passed = found[0].group(2) == "pass"
    if passed != (int(found[0].group(3)) == 0):
        raise BenchError(f"case {name} printed a verdict that contradicts its problem count")
    return passed


def unknown_outputs(returncode, text):
    found = [match for match in (UNKNOWN.match(line.strip()) for line in text.splitlines()) if match]
    if returncode != 0 or len(found) != 1:
        raise BenchError("reset test printed no single count of unknown outputs")
    return int(found[0].group(1))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        expected = expectations(PARAMETERS)
        print(f"model h {expected['hysteresis_v'] * 1e3:.2f} mV, weakest PRBS7 pulse "
              f"{expected['weakest_pulse_v'] * 1e3:.2f} mV, trim expected at code {expected['expected_trim']:.2f}, "
              f"eye-scan half width {expected['expected_half_width']:.2f} "
              f"+- {expected['half_width_tolerance']:.2f} codes")
        compile_bench(work)
        codes, delays = clock_table(PARAMETERS)
        end_codes, end_delays = clock_table(END_PARAMETERS)
        listed = [probe_case()] + cases(expected)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(run, work, "bench.vvp", case[1], f"{case[0]}.log") for case in listed]
            probe = end_skew(pass_map(futures[0].result()[1]), end_codes, end_delays)
            if probe is None:
                print("no closed part of the eye clear of both ends at no skew on the ff file; skew_0 runs at 0 ps")
            sweep = end_skew(pass_map(futures[1].result()[1]), codes, delays)
            if sweep is None:
                print("no closed part of the eye clear of both ends at no skew; the skew sweep starts at 0 ps")
            skews = skew_cases(sweep or 0.0, probe or 0.0)
            futures += [pool.submit(run, work, "bench.vvp", case[1], f"{case[0]}.log") for case in skews]
            listed += skews
            outcomes = [future.result() for future in futures]
        failures = 0
        for (name, _), (returncode, text, seconds) in zip(listed, outcomes):
            passed = verdict(name, returncode, text)
            failures += not passed
            problems = [line for line in text.splitlines() if line.startswith("problem:")]
            print(f"case {name}: {'pass' if passed else 'FAIL'} ({seconds:.1f} CPU s)"
                  + "".join(f"\n    {line}" for line in problems))
        reset_code, reset_text, _ = run(work, "reset.vvp", [], "reset.log")
        unknown = unknown_outputs(reset_code, reset_text)
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
