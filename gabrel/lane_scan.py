import argparse
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import characterise, lane, lane_check, model_bench, prbs, spice

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/lane_scan.sv", "rtl/eye_scan.sv", "rtl/dwell_test.sv", "rtl/time_out.sv", "rtl/code_slew.sv"]
CHECKER = ["tb/lane_check.sv", "rtl/word_stage.sv", "rtl/prbs_check.sv"]
COPIED = ["rtl/*.sv", "model/*.sv", "tb/host_tx.sv", "tb/train.sv", "tb/lane_scan.sv", "tb/lane_check.sv"]
PHASES, OFFSETS = 64, 128
UNKNOWN, PASS, FAIL = 0, 1, 2
DWELL = 16
PATTERN_SEED = 0x5A
BITS = 240
SETTLE = 12e-9
WORDS_NEEDED = 8
BUDGET = 40
WORKERS = 2
EDGE_FRACTION = 1 / 3

REQUEST = re.compile(r"^request (\d+) (\d+)$")
DWELL_LINE = re.compile(r"^dwell (\d+) (\d+) ([01])$")
CONTOUR = re.compile(r"^contour (\d+) (\d+) (\d+)$")
TIMED_OUT = re.compile(r"^scan_timed_out = ([01])$")


class ScanError(RuntimeError):
    pass


# verdict table

def model_passes(contour, phase, offset):
    """Inside the model's contour: above its first failing code below and under its first failing code above."""
    up, down = contour[phase]
    return down < offset < up


def verdict_table(contour, transistor_phases, measured):
    """Verdict of every (phase, offset): the model's contour at the model's phases, the measured points at the
    transistor phases, unknown elsewhere."""
    table = np.full((PHASES, OFFSETS), UNKNOWN, dtype=np.uint8)
    offsets = np.arange(OFFSETS)
    for phase in range(PHASES):
        if phase not in transistor_phases:
            up, down = contour[phase]
            table[phase] = np.where((offsets > down) & (offsets < up), PASS, FAIL)
    for (phase, offset), passed in measured.items():
        if phase in transistor_phases:
            table[phase, offset] = PASS if passed else FAIL
    return table


def write_table(path, table):
    table = np.asarray(table)
    if table.shape != (PHASES, OFFSETS):
        raise ScanError(f"a verdict table is {PHASES} x {OFFSETS}, not {table.shape}")
    Path(path).write_text("\n".join(str(int(value)) for value in table.reshape(-1)) + "\n")


# the logic's eye scan in Icarus

def compile_scan(folder, root=ROOT):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "lane_scan.vvp"
    sources = [str(Path(root) / path) for path in SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-s", "lane_scan", "-o", str(program), *sources],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.exists():
        raise ScanError(f"iverilog failed on the eye-scan testbench (exit {done.returncode}); see "
                        f"{folder / 'compile.log'}")
    return program


def read_scan(text):
    """The scan's request, or its dwell results and 64-row contour; a garbled or unexpected line fails.

    Returns a dict with request ((phase, offset) or None), dwells ([(phase, offset, passed)]) and contour
    ({phase: (first failing code above, first failing code below)}, empty after a request).
    """
    request, dwells, contour, timed_out = None, [], {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        for pattern in (REQUEST, DWELL_LINE, CONTOUR, TIMED_OUT):
            match = pattern.match(line)
            if match:
                break
        else:
            raise ScanError(f"the eye scan printed an unexpected line: {line}")
        values = [int(value) for value in match.groups()]
        if pattern is REQUEST:
            if request is not None:
                raise ScanError("the eye scan asked for two points in one run")
            if values[0] >= PHASES or values[1] >= OFFSETS:
                raise ScanError(f"the eye scan asked for a point out of range: {line}")
            request = tuple(values)
        elif pattern is DWELL_LINE:
            if values[0] >= PHASES or values[1] >= OFFSETS:
                raise ScanError(f"a dwell result out of range: {line}")
            dwells.append((values[0], values[1], bool(values[2])))
        elif pattern is CONTOUR:
            if values[0] >= PHASES or values[1] >= OFFSETS or values[2] >= OFFSETS or values[0] in contour:
                raise ScanError(f"a contour line out of range or repeated: {line}")
            contour[values[0]] = (values[1], values[2])
        else:
            if timed_out is not None:
                raise ScanError("the eye scan printed its time-out twice")
            timed_out = bool(values[0])
    if request is not None:
        if contour or timed_out is not None:
            raise ScanError("the eye scan both asked for a point and ended")
        return {"request": request, "dwells": dwells, "contour": {}}
    if timed_out is None:
        raise ScanError("the eye scan neither asked for a point nor ended")
    if timed_out:
        raise ScanError("the eye scan timed out")
    if sorted(contour) != list(range(PHASES)):
        raise ScanError(f"the eye scan printed {len(contour)} of its {PHASES} contour lines")
    return {"request": None, "dwells": dwells, "contour": contour}


def run_scan(program, table, trim, centre, folder, name):
    folder = Path(folder).resolve()
    write_table(folder / f"{name}.table", table)
    arguments = ["vvp", "-n", str(Path(program).resolve()), f"+table={name}.table", f"+trim={trim}",
                 f"+centre={centre}"]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(" ".join(arguments) + "\n" + text)
    if done.returncode != 0:
        raise ScanError(f"the eye scan {name} exited with {done.returncode}; see {folder / (name + '.log')}")
    return read_scan(text)


def copy_sources(folder, root=ROOT):
    """The logic's, the model's and the testbenches' sources as they stand, for a run that lasts hours."""
    copies = Path(folder).resolve() / "sources"
    for pattern in COPIED:
        found = sorted(Path(root).glob(pattern))
        if not found:
            raise ScanError(f"no file matches {pattern}")
        for path in found:
            target = copies / path.relative_to(root)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    return copies


def word_waves(stream, cycles, rail=1.8):
    """Deserialiser outputs that change 1 ns into each 4 ns clk250 cycle, clk250 falling 3 ns into it."""
    times = np.arange(0, 4e-9 * cycles, 10e-12)
    cycle = np.floor((times - 1e-9) / 4e-9).astype(int).clip(0, cycles - 1)
    waves = {"v(vdd_lane)": np.full_like(times, rail), "v(vss_die)": np.zeros_like(times),
             "v(clk250)": np.where(np.mod(times, 4e-9) < 3e-9, rail, 0.0)}
    for index in range(4):
        waves[f"v(even{index})"] = rail * stream[8 * cycle + 2 * index]
        waves[f"v(odd{index})"] = rail * stream[8 * cycle + 2 * index + 1]
    return times, waves


def checker_known_answer(folder, cycles=24, wrong_bit=100):
    """The checker as copied, on a clean PRBS7 stream and on one with a wrong bit, which it must count three times
    (the bit and the two taps that read it)."""
    stream = prbs.prbs(7, 8 * cycles, PATTERN_SEED)
    counts = []
    for name, flip in (("clean", None), ("wrong_bit", wrong_bit)):
        bits = stream.copy()
        if flip is not None:
            bits[flip] ^= 1
        times, waves = word_waves(bits, cycles)
        result = lane_check.check(times, waves, Path(folder) / name, 2e-9)
        if result["words_checked"] < 4:
            raise ScanError(f"the checker judged only {result['words_checked']} words of its known answer")
        counts.append(result["checker_errors"])
    if counts != [0, 3]:
        raise ScanError(f"the checker counts {counts[0]} errors on a clean PRBS7 stream and {counts[1]} on one wrong "
                        "bit, not 0 and 3")


# phase codes

def margins(contour, trim):
    """Codes from the trim to the nearer first failing code at each phase; the trim passes where it is positive."""
    return {phase: min(up - trim, trim - down) for phase, (up, down) in contour.items()}


def choose_phases(contour, trim, centre):
    """The centre, the outermost phase on each side of it whose margin is at least a third of the centre's, and a
    phase halfway between, in that order of priority; no two within one code, because a phase's scan starts from
    its neighbour's contour."""
    margin = margins(contour, trim)
    if margin[centre] < 1:
        raise ScanError(f"the model's eye is closed at the centre code {centre}")
    floor = max(1, int(np.ceil(margin[centre] * EDGE_FRACTION)))
    edges = []
    for step in (-1, 1):
        phase = centre
        while 0 <= phase + step < PHASES and margin[phase + step] >= 1:
            phase += step
        while margin[phase] < floor:
            phase -= step
        edges.append(phase)
    middles = [int(round((centre + edge) / 2)) for edge in edges]
    chosen = []
    for phase in [centre, *edges, *middles]:
        if all(abs(phase - other) >= 2 for other in chosen):
            chosen.append(phase)
    return chosen


def predicted_points(dwells, phases):
    """Points that the scan asks at each phase when the transistors agree with the model exactly."""
    return {phase: len({(phase, offset) for dwell_phase, offset, _ in dwells if dwell_phase == phase})
            for phase in phases}


# transistor points

def cpu_seconds():
    return characterise.cpu_seconds()


def judge(point):
    """A point passes when the logic's checker saw no error over at least WORDS_NEEDED words."""
    if point["words_checked"] < WORDS_NEEDED:
        raise ScanError(f"the checker judged only {point['words_checked']} words at phase {point['phase']}, "
                        f"offset {point['offset']}")
    return point["checker_errors"] == 0


def measure_point(paths, folder, phase, offset):
    """One transistor lane run at fixed codes, judged by the logic's checker; runs in its own worker process, so
    that its children's CPU time is its own."""
    folder = Path(folder)
    start = cpu_seconds()
    point = {"phase": phase, "offset": offset, "folder": str(folder)}
    try:
        pattern, times, waves, _ = lane.run_lane(paths, folder, PATTERN_SEED, (offset, phase), BITS, SETTLE)
        bits, bit_errors, alignment = lane.compare(pattern, times, waves)
        checked = lane_check.check(times, waves, folder / "check", SETTLE)
        point.update({"checker_errors": checked["checker_errors"], "words_checked": checked["words_checked"],
                      "bit_errors": bit_errors, "bits_compared": bits})
        point["passed"] = judge(point)
    except (spice.SimulationError, ScanError, ValueError) as error:
        point["error"] = str(error)
        point["cpu_s"] = cpu_seconds() - start
        return point

    # the checker's count against the bench's own comparison; a mismatch is noted, the verdict stays the checker's
    try:
        edges, received, _ = lane.capture(times, waves)
        expected, differing = lane_check.expected_errors(checked["words"], edges, received, pattern, alignment)
        if expected != point["checker_errors"] or differing:
            point["note"] = (f"the bench's comparison gives {expected} checker errors and {differing} checked words "
                             "differ from its record")
    except (spice.SimulationError, ValueError) as error:
        point["note"] = f"the checker's words could not be placed in the bench's record: {error}"
    point["cpu_s"] = cpu_seconds() - start
    return point


class Search:
    """The scan's requests at each transistor phase, found one at a time by rerunning the scan from the start.

    A phase's requests depend only on its own verdicts, because each transistor phase has a model phase before it
    and the bisection on a model phase finds the model's edge from any starting guess. So each phase runs with
    the model answering everywhere else, and its next request is known as soon as its last point is in.
    """

    def __init__(self, program, contour, trim, centre, phases, folder):
        self.program, self.contour, self.trim, self.centre = program, contour, trim, centre
        self.phases, self.folder = list(phases), Path(folder)
        self.measured = {}
        self.runs = 0

    def next_request(self, phase, assumed=None):
        known = {pair: passed for pair, passed in self.measured.items() if pair[0] == phase}
        if assumed:
            known.update(assumed)
        table = verdict_table(self.contour, {phase}, known)
        self.runs += 1
        result = run_scan(self.program, table, self.trim, self.centre, self.folder, f"search{self.runs:03d}")
        request = result["request"]
        if request is not None and request[0] != phase:
            raise ScanError(f"the scan of phase {phase} asked for phase {request[0]}")
        return request

    def final(self, phases):
        table = verdict_table(self.contour, set(phases), self.measured)
        return run_scan(self.program, table, self.trim, self.centre, self.folder, "final")


def run_points(search, predicted, paths, folder, budget=BUDGET, workers=WORKERS, log=print):
    """Every point that the scan asks for at the transistor phases, two lane runs at a time.

    Phases run in order of priority, as many at once as there are workers, and a phase starts only when the budget
    holds its predicted points besides what the running phases are still predicted to need. A worker with nothing
    asked of it runs the point that the scan would ask next if the model's verdicts on the running points hold,
    when the budget has room for it.
    Returns the points by (phase, offset) and the phases finished, failed, cut short by the budget and not started.
    """
    points, running, finished, failed, started = {}, {}, [], [], []
    context = multiprocessing.get_context("fork")

    def used(phase=None):
        pairs = list(points) + [entry[0] for entry in running.values()]
        return len([pair for pair in pairs if phase is None or pair[0] == phase])

    def active():
        return [phase for phase in started if phase not in finished and phase not in failed]

    def reserve():
        return sum(max(predicted[phase] - used(phase), 1) for phase in active())

    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        def submit(pair, asked):
            phase, offset = pair
            future = pool.submit(measure_point, paths, Path(folder) / f"phase{phase:02d}_offset{offset:03d}",
                                 phase, offset)
            running[future] = [pair, asked]
            log(f"lane run at phase {phase}, offset {offset}{'' if asked else ', ahead of the scan'}")

        while True:
            for phase in search.phases:
                if phase in started or len(active()) >= workers:
                    continue
                if used() + reserve() + predicted[phase] <= budget:
                    started.append(phase)
                    log(f"phase {phase} started, {predicted[phase]} points predicted")

            taken = {entry[0]: entry for entry in running.values()}
            ended = False
            for phase in active():
                if any(entry[1] and pair[0] == phase for pair, entry in taken.items()):
                    continue
                request = search.next_request(phase)
                if request is None:
                    finished.append(phase)
                    ended = True
                    log(f"phase {phase} finished")
                elif request in taken:
                    taken[request][1] = True
                elif request in points:
                    raise ScanError(f"the scan asked again for phase {request[0]}, offset {request[1]}")
                elif used() < budget:
                    submit(request, True)
                    taken = {entry[0]: entry for entry in running.values()}
            if ended:
                continue

            # running ahead spends only budget that no phase still to start is predicted to need
            unstarted = sum(predicted[phase] for phase in search.phases if phase not in started)
            for phase in active():
                if len(running) >= workers or used() + reserve() + unstarted + 1 > budget:
                    break
                assumed = {pair: model_passes(search.contour, *pair) for pair in taken if pair[0] == phase}
                if not assumed:
                    continue
                following = search.next_request(phase, assumed)
                if following is not None and following not in taken and following not in points:
                    submit(following, False)
                    taken = {entry[0]: entry for entry in running.values()}

            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                pair, asked = running.pop(future)
                point = future.result()
                point["asked"] = asked
                points[pair] = point
                if "error" in point:
                    log(f"lane run at phase {pair[0]}, offset {pair[1]} failed: {point['error']}")
                    if pair[0] not in failed:
                        failed.append(pair[0])
                    continue
                search.measured[pair] = point["passed"]
                log(f"phase {pair[0]}, offset {pair[1]}: {'pass' if point['passed'] else 'fail'}, "
                    f"{point['checker_errors']} checker errors in {point['words_checked']} words, "
                    f"{point['cpu_s']:.0f} CPU s")
    cut = active()
    waiting = [phase for phase in search.phases if phase not in started]
    return points, finished, failed, cut, waiting


# record

def total_cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + cpu_seconds()


def commit():
    """The checkout's commit, and whether tracked files differ from it; neither command writes the index."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (git failed)"
    return f"{head}, with local changes to tracked files" if changes else head


def side_rows(model, lane_contour, trim, lsb_mv):
    """Per transistor phase and side: model and lane first failing codes, their margins from the trim and the lane's
    margin less the model's, in codes and mV (positive where the lane's eye is wider)."""
    rows = []
    for phase in sorted(lane_contour):
        for side, index, sign in (("above", 0, 1), ("below", 1, -1)):
            model_code, lane_code = model[phase][index], lane_contour[phase][index]
            model_margin, lane_margin = sign * (model_code - trim), sign * (lane_code - trim)
            difference = lane_margin - model_margin
            rows.append((phase, side, model_code, lane_code, model_margin, lane_margin, difference,
                         difference * lsb_mv))
    return rows


def monotonic_breaks(points, trim):
    """Pairs of runs on one side of the trim at one phase where the farther one passes and the nearer one fails."""
    breaks = []
    for near in points:
        for far in points:
            if near["phase"] != far["phase"] or "passed" not in near or "passed" not in far:
                continue
            near_distance, far_distance = near["offset"] - trim, far["offset"] - trim
            same_side = near_distance * far_distance > 0 or near_distance == 0
            if same_side and abs(far_distance) > abs(near_distance) and far["passed"] and not near["passed"]:
                breaks.append((near["phase"], near["offset"], far["offset"]))
    return breaks


def table(headings, rows):
    cells = [headings] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def record_text(run):
    """The record of one run: how the scan was answered, the contours side by side, every transistor run, the
    totals and the failures."""
    corner, trim, lsb_mv = run["corner"], run["trim"], run["lsb_mv"]
    lane_phases = sorted(run.get("lane_contour", {}))
    lines = [f"Eye scan on the transistor lane at {corner}", ""]
    answered = ", ".join(str(phase) for phase in lane_phases) if lane_phases else "none"
    lines += [
        f"The logic's eye scan (eye_scan with its dwell test of {DWELL} words) ran in Icarus over the 64 phase "
        "codes, each side bisected from the previous phase's contour. Transistors answered the dwell tests at phase "
        f"codes {answered}: each verdict there is a transistor lane run at that phase and offset code. The model "
        "answered at every other phase code, a pair passing when it lies strictly between the model's two first "
        f"failing codes. A lane run is the whole lane with the extracted front end at {corner}, {BITS} bits of "
        f"PRBS7 (seed 0x{PATTERN_SEED:02x}) at fixed codes, the first {SETTLE * 1e9:.0f} ns left to settle. It passes when the "
        "logic's word stage and PRBS7 checker, replayed in Icarus on its digitised words, count no error over at "
        f"least {WORDS_NEEDED} checked words.", ""]
    if "sources" in run:
        lines += ["The model, the scan and the checker of every lane run were compiled from copies of the logic's, "
                  f"the model's and the testbenches' sources in {run['sources']}, taken at the start of the run.", ""]
    lines += [f"Run folder: {run['folder']}", f"Commit: {run['commit']}",
              f"Codes from training on the model: trim {trim}, centre {run['centre']}, offset {run['offset_code']}, "
              f"phase {run['phase_code']}.",
              f"DAC LSB: {lsb_mv:.3f} mV, from the model's parameters at {corner}.", ""]

    if run.get("planned"):
        lines += ["Phase codes", ""]
        rows = []
        for phase in run["planned"]:
            rows.append((phase, run["predicted"][phase], run["status"].get(phase, "not run")))
        lines += [table(["phase", "points predicted", "outcome"], rows), "",
                  f"The phases are taken in the order above while the budget of {run['budget']} lane runs holds "
                  "each one's predicted points (those that the scan asks for when the transistors agree with the model "
                  "exactly) besides what the running phases still need.", ""]

    if lane_phases:
        lines += ["Contour at the transistor phases", "",
                  "Codes are the first failing offset codes that the scan stored; margins are counted from the trim, "
                  "and the difference is the lane's margin less the model's.", ""]
        rows = [(phase, side, model_code, lane_code, model_margin, lane_margin, f"{codes:+d}", f"{mv:+.1f}")
                for phase, side, model_code, lane_code, model_margin, lane_margin, codes, mv
                in side_rows(run["model_contour"], run["lane_contour"], trim, lsb_mv)]
        lines += [table(["phase", "side", "model code", "lane code", "model margin", "lane margin", "codes", "mV"],
                        rows), ""]

    points = sorted(run.get("points", []), key=lambda point: (point["phase"], point["offset"]))
    if points:
        lines += ["Transistor lane runs", ""]
        rows = []
        for point in points:
            if "error" in point:
                rows.append((point["phase"], point["offset"], f"{point['offset'] - trim:+d}", "no verdict", "-", "-",
                             "-", "-", f"{point['cpu_s']:.0f}", "-"))
                continue
            rows.append((point["phase"], point["offset"], f"{point['offset'] - trim:+d}",
                         "pass" if point["passed"] else "fail", point["checker_errors"], point["words_checked"],
                         point["bit_errors"], point["bits_compared"], f"{point['cpu_s']:.0f}",
                         "yes" if point.get("asked") else "no"))
        lines += [table(["phase", "offset", "from trim", "verdict", "checker errors", "words checked",
                         "bench bit errors", "bits compared", "CPU s", "asked"], rows), "",
                  "A run that was not asked for ran ahead of the scan on the model's verdicts, and the scan went "
                  "another way. At a phase that the model answered in the end, asked refers to the search before "
                  "the phase was given up.", ""]
        lane_cpu = sum(point["cpu_s"] for point in points)
        lines += [f"{len(points)} lane runs took {lane_cpu:.0f} CPU s ({lane_cpu / len(points):.0f} s a run)."]
    if "total_cpu_s" in run:
        lines += [f"The whole run took {run['total_cpu_s']:.0f} CPU s (characterisation, model, Icarus and lane "
                  f"runs) and {run['wall_s']:.0f} s of wall time on {WORKERS} cores."]
    lines += [""]

    failures = list(run.get("failures", []))
    failures += [f"Phase {point['phase']}, offset {point['offset']}: {point['error']}" for point in points
                 if "error" in point]
    failures += [f"Phase {point['phase']}, offset {point['offset']}: {point['note']}" for point in points
                 if "note" in point]
    failures += [f"Phase {phase}: offset {far} passes while {near}, nearer the trim, fails"
                 for phase, near, far in monotonic_breaks(points, trim)]
    lines += ["Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="the logic's eye scan on the transistor lane at a few phase codes, "
                                                 "the model answering at the others")
    parser.add_argument("--budget", type=int, default=BUDGET, help="most lane runs")
    args = parser.parse_args()
    header, netlist, folder = (Path(path).resolve() for path in spice.corner_paths())
    corner = characterise.corner_name()
    began = time.monotonic()
    run = {"corner": corner, "folder": str(folder), "commit": commit(), "budget": args.budget, "trim": 0,
           "centre": 0, "offset_code": 0, "phase_code": 0, "lsb_mv": float("nan"), "failures": []}
    record = folder / f"lane_scan_{corner}.txt"
    try:
        # Every Icarus compile of the run (the model's, the scan's and each lane run's checker) reads copies taken
        # now, so that edits to the tree during the hours of the run never reach it.
        source = Path(os.environ.get("LANE_SCAN_SOURCES") or ROOT).resolve()
        copies = copy_sources(folder, source)
        run["sources"] = str(source)
        lane_check.SOURCES = [copies / path for path in CHECKER]
        compile_model = model_bench.compile_model
        model_bench.compile_model = lambda model_folder, root=copies: compile_model(model_folder, root)
        checker_known_answer(folder / "checker_test")
        params, _, _ = model_bench.model_steps(header, netlist, folder)
        text = (folder / "model" / "train.log").read_text()
        figures = model_bench.read_figures(text, model_bench.TRAINING)
        contour = model_bench.read_contour(text)
        trim, centre = int(figures["trim_code"]), int(figures["centre_code"])
        run.update({"trim": trim, "centre": centre, "offset_code": int(figures["offset_code"]),
                    "phase_code": int(figures["phase_code"]), "model_contour": contour,
                    "lsb_mv": characterise.read_params(params)["dac_lsb_v"][0] * 1e3})

        scan_folder = folder / "scan"
        program = compile_scan(scan_folder, copies)
        replay = run_scan(program, verdict_table(contour, set(), {}), trim, centre, scan_folder, "model")
        if replay["contour"] != contour:
            raise ScanError("the scan on the model's verdicts does not give the model's own contour")
        planned = choose_phases(contour, trim, centre)
        predicted = predicted_points(replay["dwells"], planned)
        run.update({"planned": planned, "predicted": predicted, "status": {}})
        print(f"phase codes planned: {planned}, points predicted {[predicted[phase] for phase in planned]}",
              flush=True)

        search = Search(program, contour, trim, centre, planned, scan_folder)
        points, finished, failed, cut, waiting = run_points(search, predicted, (header, netlist), folder / "points",
                                                            args.budget,
                                                            log=lambda line: print(line, flush=True))
        run["points"] = list(points.values())
        for phase in finished:
            run["status"][phase] = "transistors"
        for phase in failed:
            run["status"][phase] = "a lane run failed, so the model answered"
            run["failures"].append(f"Phase {phase} has a lane run without a verdict, so the model answered there")
        for phase in cut:
            run["status"][phase] = "cut short by the budget, so the model answered"
        for phase in waiting:
            run["status"][phase] = "not started, as the budget would not hold its predicted points"

        final = search.final(finished)
        if final["request"] is not None:
            raise ScanError(f"the final scan asked for phase {final['request'][0]}, offset {final['request'][1]}")
        used = {(phase, offset) for phase, offset, _ in final["dwells"] if phase in finished}
        for point in run["points"]:
            if point["phase"] in finished:
                point["asked"] = (point["phase"], point["offset"]) in used
        run["lane_contour"] = {phase: final["contour"][phase] for phase in finished}
        differing = [phase for phase in range(PHASES) if phase not in finished
                     and final["contour"][phase] != contour[phase]]
        if differing:
            run["failures"].append(f"The final scan differs from the model's contour at model phases {differing}")
        if centre not in finished:
            run["failures"].append(f"The centre phase {centre} was not scanned on transistors")
    except (RuntimeError, ValueError, OSError) as error:
        run["failures"].append(f"The run stopped: {error}")

    run["total_cpu_s"] = total_cpu()
    run["wall_s"] = time.monotonic() - began
    record.write_text(record_text(run))
    if run.get("lane_contour"):
        from .plot_contour import plot
        model = np.array([(phase, *contour[phase]) for phase in range(PHASES)])
        plot(model, run["trim"], run["centre"], f"eye-scan contour at {corner}: model, and transistor lane runs "
             "at the marked phases", folder / f"contour_lane_{corner}.png",
             [(point["phase"], point["offset"], point["passed"]) for point in run["points"] if "passed" in point],
             run["lane_contour"])

    print(f"lane_scan_runs = {len(run.get('points', []))}")
    print(f"lane_scan_cpu_s = {run['total_cpu_s']:.0f}")
    for row in side_rows(run.get("model_contour", {}), run.get("lane_contour", {}), run["trim"], run["lsb_mv"]):
        print(f"lane_scan_margin_{row[1]}_{row[0]} = {row[5]}")
        print(f"lane_scan_difference_{row[1]}_{row[0]} = {row[6]}")
    print(f"record: {record}")
    if run["failures"]:
        raise SystemExit("lane scan failed: " + "; ".join(run["failures"]))


if __name__ == "__main__":
    main()
