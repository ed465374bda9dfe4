import argparse
import re
import subprocess
from pathlib import Path

from . import characterise, spice

ROOT = Path.cwd()
SOURCES = ["rtl/*.sv", "model/*.sv", "tb/host_tx.sv", "tb/train.sv"]
TRAINING = ["trained", "training_us", "status", "offset_code", "phase_code", "trim_code", "threshold_up_code",
            "threshold_down_code", "centre_code", "cid_run_bits", "cid_errors", "long_run_bits", "eye_height_mv",
            "eye_width_ui"]
FAILED_TRAINING = ["trained", "status", "held_offset_code", "held_phase_code", "cid_run_bits", "cid_errors",
                   "long_run_bits"]
PLAIN = ["offset_code", "phase_code", "bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui", "data_crossing_ps"]
RIPPLE_LIMIT_MVPP = 360.0
RIPPLE_RESOLUTION_MVPP = 5.0
RIPPLE_BITS = 1000
SEED = 1
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PACKAGE = re.compile(r"(?m)^\s*package\s+\w+\s*;")
FAILURE = re.compile(r"(?im)^\s*(fatal|error)\b|assertion .*fail")
TRAINING_FAILED = re.compile(r"(?m)^FATAL: \S+: training failed: ")


class ModelError(RuntimeError):
    pass


def source_files(root=ROOT):
    """The sources in the order of SOURCES, files that declare a package first, because Icarus needs a package
    before its first import."""
    files = []
    for pattern in SOURCES:
        found = sorted(Path(root).glob(pattern))
        if not found:
            raise ModelError(f"no file matches {pattern}")
        files += found
    return sorted(files, key=lambda path: PACKAGE.search(path.read_text()) is None)


def compile_model(folder, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "train.vvp"
    command = ["iverilog", "-g2012", "-s", "train", "-o", str(program)] + [str(path) for path in source_files(root)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.exists():
        raise ModelError(f"iverilog failed (exit {done.returncode}); see {folder / 'compile.log'}")
    return program


def run_model(program, params, plusargs, folder, name, failed_training=False):
    """One vvp run; its printed lines, or an error when it exits non-zero or reports an error or fatal.

    With failed_training, a run whose one failure is the fatal of a failed training returns its lines as well.
    """
    arguments = [f"+params={params}", f"+seed={SEED}"] + [f"+{key}={value}" if value is not None else f"+{key}"
                                                          for key, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True,
                          cwd=folder)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(" ".join(["vvp", str(program)] + arguments) + "\n" + text)
    problems = list(FAILURE.finditer(text))
    if failed_training and len(problems) == 1 and problems[0].group(1) \
            and TRAINING_FAILED.match(text, problems[0].start(1)):
        return text
    problem = problems[0] if problems else None
    if done.returncode != 0 or problem:
        detail = problem.group(0) if problem else f"exit {done.returncode}"
        raise ModelError(f"the model run {name} failed: {detail}; see {Path(folder) / (name + '.log')}")
    return text


def read_figures(text, names):
    """The named 'name = number' lines of a run; a missing, repeated or non-numeric one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model run printed no {', '.join(missing)}")
    return found


def read_contour(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["contour"]:
            if len(words) != 4:
                raise ModelError(f"garbled contour line: {line}")
            try:
                phase, up, down = (int(word) for word in words[1:])
            except ValueError:
                raise ModelError(f"garbled contour line: {line}") from None
            rows[phase] = (up, down)
    if sorted(rows) != list(range(64)):
        raise ModelError(f"the eye scan printed {len(rows)} of its 64 contour lines")
    return rows


def stated_noise():
    """The input noise (mV rms) and sampling jitter (ps rms) that the link budget states for the model."""
    from . import budget
    noise, jitter = float(budget.model_noise_mv()), float(budget.model_jitter_ps())
    if not (noise >= 0 and jitter >= 0):
        raise ModelError(f"the link budget states {noise} mV of noise and {jitter} ps of jitter")
    return noise, jitter


def bisect(passes, low, high, resolution):
    """Largest value in [low, high] at which passes() holds, to the resolution; passes(low) must hold.

    Returns (value, capped), where capped means that it held even at high.
    """
    if not passes(low):
        return None, False
    if passes(high):
        return high, True
    while high - low > resolution:
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, False


def ripple_tolerance(program, params, codes, folder, noise, jitter):
    offset_code, phase_code = codes
    runs = []

    def passes(ripple):
        text = run_model(program, params, {"no_logic": None, "offset_code": offset_code, "phase_code": phase_code,
                                           "bits": RIPPLE_BITS, "ripple_mvpp": f"{ripple:.1f}",
                                           "noise_mv": f"{noise:.3f}", "jitter_ps": f"{jitter:.3f}"},
                         folder, f"ripple{len(runs)}")
        figures = read_figures(text, PLAIN)
        runs.append((ripple, figures))
        if figures["bits_checked"] < RIPPLE_BITS / 2:
            raise ModelError(f"the ripple run at {ripple:.1f} mVpp compared only {figures['bits_checked']:.0f} bits")
        return figures["bit_errors"] == 0

    value, capped = bisect(passes, 0.0, RIPPLE_LIMIT_MVPP, RIPPLE_RESOLUTION_MVPP)
    return value, capped, runs


def ripple_lines(value, capped):
    """The ripple search's printed figures. A search that found no edge prints nan as the tolerance, because neither
    end of the search is a measured tolerance; a capped one adds the bound that it reached under its own name."""
    lines = [f"ripple_tolerance_capped = {int(capped)}"]
    if value is None or capped:
        lines.append("ripple_tolerance_mvpp = nan")
    else:
        lines.append(f"ripple_tolerance_mvpp = {value:.1f}")
    if capped:
        lines.append(f"ripple_tolerance_lower_bound_mvpp = {value:.1f}")
    return lines


def crossing_error(model_ps, transistor_ps, unit_ps=500.0):
    """The model's mean data crossing less the transistors', wrapped into half a unit either side."""
    return (model_ps - transistor_ps + unit_ps / 2) % unit_ps - unit_ps / 2


def train(program, params, folder, failed_training=False):
    """The training run's figures. With failed_training, a failed training that ran its long run gives its
    figures with trained = 0 instead of an error."""
    text = run_model(program, params, {"trace": "trace.txt"}, folder, "train", failed_training)
    if failed_training and TRAINING_FAILED.search(text):
        figures = read_figures(text, FAILED_TRAINING)
        if figures["trained"] != 0:
            raise ModelError("the model run reports a failed training with trained = 1")
        return figures
    figures = read_figures(text, TRAINING)
    if figures["trained"] != 1:
        raise ModelError("the logic did not train the model")
    read_contour(text)
    return figures


def plain_eye(program, params, codes, ripple, frequency, folder, bits=2000):
    """The model's eye at fixed codes with the given supply ripple (mVpp at MHz), no logic."""
    offset_code, phase_code = codes
    text = run_model(program, params, {"no_logic": None, "offset_code": offset_code, "phase_code": phase_code,
                                       "bits": bits, "ripple_mvpp": f"{ripple:.1f}", "ripple_mhz": f"{frequency:.1f}"},
                     folder, "lane_conditions")
    return read_figures(text, PLAIN)


def received_run(figures):
    """The pattern's longest run counts as received only when the long run has no error, because the run prints no
    error positions; otherwise no run is known to be received whole."""
    return int(figures["cid_run_bits"]) if figures["cid_errors"] == 0 else 0


def print_failed_training(figures):
    """A failed training has no codes to search ripple on, so the tolerance prints nan."""
    for name in ("trained", "status", "cid_errors", "long_run_bits"):
        print(f"{name} = {int(figures[name])}")
    print(f"cid_run_bits = {received_run(figures)}")
    print("ripple_tolerance_mvpp = nan")


def model_steps(header, netlist, folder, failed_training=False):
    """Characterise at the corner, write the parameters, compile and train; prints the model's figures.

    With failed_training, a failed training prints its long run's figures and returns None.
    """
    folder = Path(folder)
    corner = characterise.corner_name()
    start = characterise.cpu_seconds()
    params, path_figures = characterise.characterise((header, netlist), folder / "characterise", corner,
                                                     characterise.supply_volts())
    path = folder / "model.params"
    characterise.write_params(path, params, f"generated at {corner} by the model bench (python3 -m gabrel.model_bench)")
    characterise.read_params(path)
    measured = characterise.cpu_seconds()
    for line in characterise.figure_lines(params, path_figures):
        print(line)
    print(f"characterise_cpu_s = {measured - start:.1f}")

    program = compile_model(folder / "model")
    figures = train(program, path.resolve(), folder / "model", failed_training)
    if figures["trained"] == 0:
        print_failed_training(figures)
        print(f"model_cpu_s = {characterise.cpu_seconds() - measured:.1f}")
        return None
    codes = (int(figures["offset_code"]), int(figures["phase_code"]))
    noise, jitter = stated_noise()
    tolerance, capped, runs = ripple_tolerance(program, path.resolve(), codes, folder / "model", noise, jitter)
    for name in ("trained", "offset_code", "phase_code", "trim_code", "centre_code", "cid_errors", "long_run_bits"):
        print(f"{name} = {int(figures[name])}")
    print(f"cid_run_bits = {received_run(figures)}")
    print(f"training_us = {figures['training_us']:.2f}")
    print(f"model_eye_height_mv = {figures['eye_height_mv']:.1f}")
    print(f"model_eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"noise_mv = {noise:.3f}")
    print(f"jitter_ps = {jitter:.3f}")
    crossing = runs[0][1]["data_crossing_ps"]
    print(f"model_crossing_ps = {crossing:.1f}")
    print(f"model_crossing_error_ps = {crossing_error(crossing, path_figures['path_crossing_ps']):.1f}")
    print(f"ripple_runs = {len(runs)}")
    for line in ripple_lines(tolerance, capped):
        print(line)
    print(f"model_cpu_s = {characterise.cpu_seconds() - measured:.1f}")
    return path.resolve(), program, codes


def main():
    argparse.ArgumentParser(description="model bench: characterise, train the logic on the model, long run, ripple").parse_args()
    header, netlist, folder = spice.corner_paths()
    try:
        model_steps(header, netlist, folder, failed_training=True)
    except (ModelError, spice.SimulationError, ValueError) as error:
        raise SystemExit(f"model bench failed: {error}") from None


if __name__ == "__main__":
    main()
