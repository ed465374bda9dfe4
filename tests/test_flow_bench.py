import json

import pytest

from gabrel import flow_bench
from gabrel.flow_bench import FlowError

SLACK_REPORT = """slow setup_slack_ns -0.0213
slow hold_slack_ns 0.3120
slow words_setup_slack_ns 2.1500
slow words_hold_slack_ns 3.6100
slow read_setup_slack_ns 0.7400
slow read_hold_slack_ns 1.2200
fast setup_slack_ns 1.8750
fast hold_slack_ns 0.0410
fast words_setup_slack_ns 2.9000
fast words_hold_slack_ns 3.2500
fast read_setup_slack_ns 1.6600
fast read_hold_slack_ns 0.6800
"""

TIME_LINE = "Elapsed time: 1:50.62[h:]min:sec. CPU time: user 129.39 sys 50.16 (162%). Peak memory: 255764KB."

# the flow's standard-cell count takes tap cells in and leaves fill out: 700 + 2000 + 9800 + 1500
FINISH = {
    "finish__design__core__area": 151234.5,
    "finish__design__instance__utilization": 0.5125,
    "finish__design__instance__count__stdcell": 14000,
    "finish__design__instance__count__class:fill_cell": 2500,
    "finish__design__instance__count__class:tap_cell": 700,
    "finish__design__instance__count__class:sequential_cell": 2000,
    "finish__design__instance__count__class:multi_input_combinational_cell": 9800,
    "finish__design__instance__count__class:timing_repair_buffer": 1500,
}


def write_run(folder, finish=FINISH, route=None, slack=SLACK_REPORT, logs=None):
    (folder / "logs").mkdir(parents=True)
    (folder / "reports").mkdir()
    if route is None:
        route = {"detailedroute__route__drc_errors": 0}
    (folder / "logs" / "5_2_route.json").write_text(json.dumps(route))
    (folder / "logs" / "6_report.json").write_text(json.dumps(finish))
    (folder / "reports" / "6_corner_slack.rpt").write_text(slack)
    for name, text in (logs or {"1_2_yosys.log": TIME_LINE, "6_report.log": TIME_LINE}).items():
        (folder / "logs" / name).write_text(f"[INFO] step\n{text}\n")
    return folder


def test_corner_slack_of_a_known_report():
    slack = flow_bench.corner_slack(SLACK_REPORT, "report")
    assert slack[("slow", "", "setup")] == pytest.approx(-0.0213)
    assert slack[("slow", "", "hold")] == pytest.approx(0.3120)
    assert slack[("fast", "", "setup")] == pytest.approx(1.8750)
    assert slack[("fast", "", "hold")] == pytest.approx(0.0410)
    assert slack[("slow", "words", "setup")] == pytest.approx(2.15)
    assert slack[("slow", "words", "hold")] == pytest.approx(3.61)
    assert slack[("fast", "read", "setup")] == pytest.approx(1.66)
    assert slack[("fast", "read", "hold")] == pytest.approx(0.68)
    assert len(slack) == 12


def test_corner_slack_keeps_each_corner_in_either_order():
    reordered = "\n".join(reversed(SLACK_REPORT.splitlines()))
    assert flow_bench.corner_slack(reordered, "report") == flow_bench.corner_slack(SLACK_REPORT, "report")


@pytest.mark.parametrize("text", [
    SLACK_REPORT.replace("fast hold_slack_ns 0.0410\n", ""),
    SLACK_REPORT.replace("slow words_hold_slack_ns 3.6100\n", ""),
    SLACK_REPORT.replace("fast read_setup_slack_ns 1.6600\n", ""),
    SLACK_REPORT.replace("read_hold", "reads_hold"),
    SLACK_REPORT.replace("2.1500", "inf"),
    SLACK_REPORT + "fast words_setup_slack_ns 2.9000\n",
    SLACK_REPORT.replace("0.3120", "nan"),
    SLACK_REPORT.replace("0.3120", "0.31x"),
    SLACK_REPORT.replace("slow setup_slack_ns", "slow setup slack"),
    SLACK_REPORT + "slow setup_slack_ns 0.5000\n",
    SLACK_REPORT + "typical setup_slack_ns 0.5000\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        flow_bench.corner_slack(text, "report")


def test_step_times_of_a_known_line():
    wall, cpu = flow_bench.step_times(f"routing\n{TIME_LINE}\n", "log")
    assert wall == pytest.approx(110.62)
    assert cpu == pytest.approx(179.55)
    wall, _ = flow_bench.step_times(TIME_LINE.replace("1:50.62", "1:02:03.50"), "log")
    assert wall == pytest.approx(3723.5)


@pytest.mark.parametrize("text", [
    "no time here\n",
    f"{TIME_LINE}\n{TIME_LINE}\n",
    TIME_LINE.replace("user 129.39", "user lots"),
])
def test_missing_or_garbled_time_fails(text):
    with pytest.raises(FlowError):
        flow_bench.step_times(text, "log")


def test_figures_of_a_known_run(tmp_path):
    result = flow_bench.figures(write_run(tmp_path / "run"))
    assert result["route_violations"] == 0
    assert result["setup_slack_ss_ns"] == pytest.approx(-0.0213)
    assert result["hold_slack_ss_ns"] == pytest.approx(0.3120)
    assert result["setup_slack_ff_ns"] == pytest.approx(1.8750)
    assert result["hold_slack_ff_ns"] == pytest.approx(0.0410)
    assert result["words_setup_slack_ss_ns"] == pytest.approx(2.15)
    assert result["words_hold_slack_ss_ns"] == pytest.approx(3.61)
    assert result["words_setup_slack_ff_ns"] == pytest.approx(2.90)
    assert result["words_hold_slack_ff_ns"] == pytest.approx(3.25)
    assert result["read_setup_slack_ss_ns"] == pytest.approx(0.74)
    assert result["read_hold_slack_ss_ns"] == pytest.approx(1.22)
    assert result["read_setup_slack_ff_ns"] == pytest.approx(1.66)
    assert result["read_hold_slack_ff_ns"] == pytest.approx(0.68)
    assert result["core_area_um2"] == pytest.approx(151234.5)
    assert result["cell_count"] == 14000 - 700
    assert result["utilisation_pct"] == pytest.approx(51.25)
    assert result["flow_cpu_s"] == pytest.approx(2 * 179.55)
    assert result["flow_wall_s"] == pytest.approx(2 * 110.62)


def test_cell_classes_must_add_up_to_the_count(tmp_path):
    finish = dict(FINISH, **{"finish__design__instance__count__class:sequential_cell": 2100})
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "more", finish=finish))
    # a flow that counted fill among its standard cells would not add up either
    finish = dict(FINISH, **{"finish__design__instance__count__stdcell": 16500})
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "fill", finish=finish))


def test_route_violations_are_read(tmp_path):
    result = flow_bench.figures(write_run(tmp_path / "run", route={"detailedroute__route__drc_errors": 17}))
    assert result["route_violations"] == 17


@pytest.mark.parametrize("key", sorted(FINISH))
def test_a_missing_metric_fails(tmp_path, key):
    finish = {name: value for name, value in FINISH.items() if name != key}
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "run", finish=finish))


@pytest.mark.parametrize("value", ["ERR", None, True, float("inf")])
def test_a_metric_that_is_no_number_fails(tmp_path, value):
    finish = dict(FINISH, **{"finish__design__core__area": value})
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "run", finish=finish))


def test_a_route_count_that_is_no_count_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "run", route={"detailedroute__route__drc_errors": 2.5}))
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "other", route={}))


def test_missing_or_garbled_files_fail(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "reports" / "6_corner_slack.rpt").unlink()
    with pytest.raises(FlowError):
        flow_bench.figures(run)
    run = write_run(tmp_path / "garbled")
    (run / "logs" / "6_report.json").write_text('{"finish__design__core__area": ')
    with pytest.raises(FlowError):
        flow_bench.figures(run)
    run = write_run(tmp_path / "listed")
    (run / "logs" / "6_report.json").write_text("[1, 2]")
    with pytest.raises(FlowError):
        flow_bench.figures(run)


def test_an_unfinished_or_unreported_run_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "tmp", logs={"5_2_route.tmp.log": "", "6_report.log": TIME_LINE}))
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "final", logs={"1_2_yosys.log": TIME_LINE}))
    with pytest.raises(FlowError):
        flow_bench.figures(write_run(tmp_path / "untimed", logs={"6_report.log": "no time\n"}))


# a stand-in for flow/run.sh that exits with $FAKE_STATUS
FAKE_FLOW = """#!/usr/bin/env bash
mkdir -p "$(pwd)/build/flow/$1"
exit "${FAKE_STATUS:-0}"
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "flow").mkdir(parents=True)
    (root / "flow" / "run.sh").write_text(FAKE_FLOW)
    monkeypatch.setattr(flow_bench, "ROOT", root)
    monkeypatch.setattr(flow_bench, "SCRIPT", root / "flow" / "run.sh")
    return root


def test_a_failing_flow_prints_no_figure(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_STATUS", "3")
    assert flow_bench.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "exited with 3" in captured.err


def test_a_flow_that_writes_no_report_prints_no_figure(fake, capsys):
    assert flow_bench.main() == 1
    assert " = " not in capsys.readouterr().out
