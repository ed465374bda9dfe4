import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
RUN = "bench"

# files of a run, relative to its folder
ROUTE_METRICS = Path("logs") / "5_2_route.json"
FINISH_METRICS = Path("logs") / "6_report.json"
CORNER_REPORT = Path("reports") / "6_corner_slack.rpt"
LOGS = Path("logs")

ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"
CORE_AREA = "finish__design__core__area"
UTILISATION = "finish__design__instance__utilization"
CELLS = "finish__design__instance__count__stdcell"
CELL_CLASS = "finish__design__instance__count__class:"
# The flow's standard-cell count leaves fill out and takes tap cells in; cell_count leaves both out.
FILL, TAP = "fill_cell", "tap_cell"

CORNERS = {"slow": "ss", "fast": "ff"}
# the whole design's worst slack, then that of the paths to the clk125 words and to the registered read
PORT_GROUPS = ("", "words", "read")
SLACK = re.compile(r"^(\S+) (?:(words|read)_)?(setup|hold)_slack_ns (\S+)$")
STEP_TIME = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error.msg}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no table of metrics")
    return metrics


def metric(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source} has no numeric {key}")
    return value


def corner_slack(text, source):
    """Worst setup and hold slack of each corner and port group, as {(corner, group, kind): ns}; each exactly once.

    The group is "" for the whole design, "words" for the paths to data[*] and "read" for those to reg_read_data[*].
    """
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unreadable line {line.strip()!r}")
        corner, group, kind, value = match.groups()
        group = group or ""
        if corner not in CORNERS:
            raise FlowError(f"{source}: no corner {corner} in this flow")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{source}: {corner} {group} {kind} slack {value!r} is not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"{source}: {corner} {group} {kind} slack is {value}")
        if (corner, group, kind) in found:
            raise FlowError(f"{source}: {corner} {group} {kind} slack given twice")
        found[(corner, group, kind)] = number
    for corner in CORNERS:
        for group in PORT_GROUPS:
            for kind in ("setup", "hold"):
                if (corner, group, kind) not in found:
                    raise FlowError(f"{source} has no {group or 'worst'} {kind} slack at the {corner} corner")
    return found


def step_times(text, source):
    """Wall and CPU seconds of one step from its log's closing time line."""
    found = [STEP_TIME.match(line.strip()) for line in text.splitlines() if line.strip().startswith("Elapsed time:")]
    if len(found) != 1 or found[0] is None:
        raise FlowError(f"{source} has no single readable time line")
    hours, minutes, seconds, user, system = found[0].groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def flow_times(logs):
    """Summed wall and CPU seconds of every step log; a step left unfinished or without its time fails."""
    folder = Path(logs)
    unfinished = sorted(path.name for path in folder.glob("*.tmp.log"))
    if unfinished:
        raise FlowError(f"steps did not finish: {', '.join(unfinished)}")
    paths = sorted(folder.glob("*.log"))
    if not any(path.name.startswith("6_report") for path in paths):
        raise FlowError(f"{folder} has no log of the final report")
    wall, cpu = 0.0, 0.0
    for path in paths:
        step_wall, step_cpu = step_times(read_text(path), path)
        wall += step_wall
        cpu += step_cpu
    return wall, cpu


def cell_count(metrics, source):
    """Standard cells without fill and tap cells, from the cell classes, which must add up to the flow's count."""
    classes = {key[len(CELL_CLASS):]: metric(metrics, key, source) for key in metrics if key.startswith(CELL_CLASS)}
    for name in (FILL, TAP):
        if name not in classes:
            raise FlowError(f"{source} has no count of {name} cells")
    placed = sum(count for name, count in classes.items() if name != FILL)
    if placed != metric(metrics, CELLS, source):
        raise FlowError(f"{source}: the cell classes other than fill add up to {placed}, not to {CELLS}")
    cells = placed - classes[TAP]
    if cells <= 0:
        raise FlowError(f"{source}: no standard cells are left once fill and tap cells are taken out")
    return int(cells)


def figures(work):
    work = Path(work)
    route = read_metrics(work / ROUTE_METRICS)
    finish = read_metrics(work / FINISH_METRICS)
    slack = corner_slack(read_text(work / CORNER_REPORT), work / CORNER_REPORT)
    wall, cpu = flow_times(work / LOGS)

    violations = metric(route, ROUTE_VIOLATIONS, work / ROUTE_METRICS)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{ROUTE_VIOLATIONS} = {violations} is not a count")
    cells = cell_count(finish, work / FINISH_METRICS)

    result = {"route_violations": int(violations)}
    for group in PORT_GROUPS:
        for corner, name in CORNERS.items():
            for kind in ("setup", "hold"):
                result[f"{group + '_' if group else ''}{kind}_slack_{name}_ns"] = slack[(corner, group, kind)]
    result["core_area_um2"] = metric(finish, CORE_AREA, work / FINISH_METRICS)
    result["cell_count"] = cells
    result["utilisation_pct"] = 100 * metric(finish, UTILISATION, work / FINISH_METRICS)
    result["flow_cpu_s"] = cpu
    result["flow_wall_s"] = wall
    return result


def main():
    work = ROOT / "build" / "flow" / RUN
    try:
        done = subprocess.run(["bash", str(SCRIPT), RUN], cwd=ROOT)
        if done.returncode != 0:
            raise FlowError(f"{SCRIPT} exited with {done.returncode}; logs in {work / LOGS}")
        result = figures(work)
    except (FlowError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1
    print(f"flow run in {work.relative_to(ROOT)}: fill and tap cells are left out of cell_count")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
