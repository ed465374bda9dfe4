from pathlib import Path

import pytest

from gabrel import model_bench

TRAINED = """trained = 1
training_us = 21.432
status = 0
state = 7
offset_code = 66
phase_code = 23
trim_code = 66
threshold_up_code = 74
threshold_down_code = 58
centre_code = 23
cid_run_bits = 72
cid_errors = 0
long_run_bits = 1500
eye_bits = 1400
eye_height_mv = 612.5
eye_width_ui = 0.812
""" + "".join(f"contour {phase} {70 + phase % 3} {60 - phase % 2}\n" for phase in range(64))


def test_figures_read_by_name():
    figures = model_bench.read_figures(TRAINED, model_bench.TRAINING)
    assert figures["offset_code"] == 66
    assert figures["phase_code"] == 23
    assert figures["eye_height_mv"] == pytest.approx(612.5)
    assert figures["cid_errors"] == 0


def test_missing_repeated_or_garbled_figure_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.read_figures(TRAINED.replace("cid_errors = 0\n", ""), model_bench.TRAINING)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_figures(TRAINED.replace("phase_code = 23", "phase_code = x23"), model_bench.TRAINING)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_figures(TRAINED + "offset_code = 12\n", model_bench.TRAINING)


def test_contour_needs_every_phase():
    rows = model_bench.read_contour(TRAINED)
    assert rows[5] == (72, 59)
    with pytest.raises(model_bench.ModelError):
        model_bench.read_contour(TRAINED.replace("contour 40 71 60\n", ""))
    with pytest.raises(model_bench.ModelError):
        model_bench.read_contour(TRAINED.replace("contour 40 71 60", "contour 40 71"))


def test_bisect_finds_the_edge():
    value, capped = model_bench.bisect(lambda ripple: ripple <= 137.0, 0.0, 400.0, 5.0)
    assert 132.0 <= value <= 137.0
    assert not capped
    value, capped = model_bench.bisect(lambda ripple: ripple <= 37.0, 0.0, 400.0, 5.0)
    assert 32.0 <= value <= 37.0


def test_bisect_reports_a_miss_and_a_cap():
    assert model_bench.bisect(lambda ripple: False, 0.0, 400.0, 5.0) == (None, False)
    assert model_bench.bisect(lambda ripple: True, 0.0, 400.0, 5.0) == (400.0, True)


def test_ripple_tolerance_miss_at_zero(tmp_path, monkeypatch):
    calls = []

    def fake(program, params, plusargs, folder, name):
        calls.append(float(plusargs["ripple_mvpp"]))
        errors = 0 if float(plusargs["ripple_mvpp"]) <= 90.0 else 3
        return f"offset_code = 64\nphase_code = 20\nbit_errors = {errors}\nbits_checked = 1000\n" \
               "eye_height_mv = 500\neye_width_ui = 0.7\ndata_crossing_ps = 310.0\n"

    monkeypatch.setattr(model_bench, "run_model", fake)
    value, capped, runs = model_bench.ripple_tolerance("p", "q", (64, 20), tmp_path, 0.5, 2.0)
    assert 85.0 <= value <= 90.0 and not capped
    assert calls[0] == 0.0 and len(runs) == len(calls)

    monkeypatch.setattr(model_bench, "run_model", lambda *args: fake(*args).replace("bit_errors = 0", "bit_errors = 1"))
    value, capped, _ = model_bench.ripple_tolerance("p", "q", (64, 20), tmp_path, 0.5, 2.0)
    assert value is None and not capped
    assert model_bench.ripple_lines(value, capped) == ["ripple_tolerance_capped = 0", "ripple_tolerance_mvpp = nan"]


def test_capped_ripple_search_prints_a_failing_figure(tmp_path, monkeypatch):
    calls = []

    def fake(program, params, plusargs, folder, name):
        calls.append(float(plusargs["ripple_mvpp"]))
        return "offset_code = 64\nphase_code = 20\nbit_errors = 0\nbits_checked = 1000\n" \
               "eye_height_mv = 500\neye_width_ui = 0.7\ndata_crossing_ps = 310.0\n"

    monkeypatch.setattr(model_bench, "run_model", fake)
    value, capped, runs = model_bench.ripple_tolerance("p", "q", (64, 20), tmp_path, 0.5, 2.0)
    assert capped and calls == [0.0, model_bench.RIPPLE_LIMIT_MVPP]
    lines = model_bench.ripple_lines(value, capped)
    assert "ripple_tolerance_mvpp = nan" in lines
    assert f"ripple_tolerance_lower_bound_mvpp = {model_bench.RIPPLE_LIMIT_MVPP:.1f}" in lines
    assert not any(line.startswith("ripple_tolerance_mvpp = 3") for line in lines)


def test_found_ripple_edge_prints_no_bound():
    lines = model_bench.ripple_lines(137.5, False)
    assert lines == ["ripple_tolerance_capped = 0", "ripple_tolerance_mvpp = 137.5"]


def test_ripple_run_with_too_few_bits_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run_model", lambda *args: "offset_code = 64\nphase_code = 20\nbit_errors = 0\n"
                        "bits_checked = 12\neye_height_mv = 500\neye_width_ui = 0.7\ndata_crossing_ps = 310.0\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.ripple_tolerance("p", "q", (64, 20), tmp_path, 0.5, 2.0)


def test_failed_training_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "run_model", lambda *args: TRAINED.replace("trained = 1", "trained = 0"))
    with pytest.raises(model_bench.ModelError):
        model_bench.train("p", "q", tmp_path)


FAILED = """trained = 0
status = 5
state = 0
held_offset_code = 65
held_phase_code = 60
cid_run_bits = 76
cid_errors = 754
long_run_bits = 1504
FATAL: /work/main/tb/train.sv:188: training failed: centring
       Time: 17389500000  Scope: train.fail_training
"""


def fake_bench(monkeypatch, tmp_path, log, returncode=1):
    import subprocess
    import sys

    from gabrel import characterise, spice

    monkeypatch.setattr(sys, "argv", ["bench"])
    monkeypatch.setattr(spice, "corner_paths", lambda: ("header", "netlist", tmp_path))
    monkeypatch.setattr(characterise, "corner_name", lambda: "tt")
    monkeypatch.setattr(characterise, "supply_volts", lambda: 1.8)
    monkeypatch.setattr(characterise, "characterise", lambda *args: (
        {"clkb_spacing_s": 5e-10, "sampler_aperture_s": 4e-11}, {"path_crossing_ps": 270.0}))
    monkeypatch.setattr(characterise, "write_params", lambda *args: None)
    monkeypatch.setattr(characterise, "read_params", lambda *args: {})

    def compiled(folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder) / "train.vvp"

    monkeypatch.setattr(model_bench, "compile_model", compiled)
    monkeypatch.setattr(model_bench, "stated_noise", lambda: (0.4, 1.1))
    monkeypatch.setattr(model_bench.subprocess, "run",
                        lambda command, **options: subprocess.CompletedProcess(command, returncode, log, ""))


def test_failed_training_with_its_long_run_gives_failing_figures(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, tmp_path, FAILED)
    model_bench.main()
    lines = capsys.readouterr().out.splitlines()
    for line in ("trained = 0", "status = 5", "cid_errors = 754", "long_run_bits = 1504", "cid_run_bits = 0",
                 "ripple_tolerance_mvpp = nan"):
        assert line in lines
    assert not any(line.startswith(("offset_code", "phase_code")) for line in lines)


def test_failed_training_without_its_long_run_fails(tmp_path, monkeypatch):
    fake_bench(monkeypatch, tmp_path, FAILED.replace("cid_errors = 754\n", ""))
    with pytest.raises(SystemExit, match="cid_errors"):
        model_bench.main()
    fake_bench(monkeypatch, tmp_path, FAILED.replace("long_run_bits = 1504", "FATAL: /work/main/tb/train.sv:"
                                                     "123: 0 bits received against 0 sent leave nothing to compare"))
    with pytest.raises(SystemExit, match="FATAL"):
        model_bench.main()


def test_failed_training_with_another_error_fails(tmp_path, monkeypatch):
    fake_bench(monkeypatch, tmp_path, "ERROR: register 02 reads unknown\n" + FAILED)
    with pytest.raises(SystemExit, match="ERROR"):
        model_bench.main()
    fake_bench(monkeypatch, tmp_path, FAILED.replace("training failed: centring", "eye scan failed with status 3"))
    with pytest.raises(SystemExit, match="FATAL"):
        model_bench.main()


def test_lane_refuses_a_failed_training(tmp_path, monkeypatch):
    from gabrel import lane

    fake_bench(monkeypatch, tmp_path, FAILED)
    with pytest.raises(SystemExit, match="lane bench failed"):
        lane.main()


def test_run_model_fails_on_a_fatal_line(tmp_path):
    script = tmp_path / "fake.vvp"
    script.write_text("")
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(script, tmp_path / "none.params", {}, tmp_path, "broken")


def test_sources_must_exist(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.source_files(tmp_path)


def test_stated_noise_from_the_budget(monkeypatch):
    import sys
    import types

    budget = types.ModuleType("gabrel.budget")
    budget.model_noise_mv = lambda: 0.8
    budget.model_jitter_ps = lambda: 1.5
    monkeypatch.setitem(sys.modules, "gabrel.budget", budget)
    import gabrel
    monkeypatch.setattr(gabrel, "budget", budget, raising=False)
    assert model_bench.stated_noise() == (0.8, 1.5)
    budget.model_jitter_ps = lambda: -1.5
    with pytest.raises(model_bench.ModelError):
        model_bench.stated_noise()
    budget.model_jitter_ps = lambda: float("nan")
    with pytest.raises(model_bench.ModelError):
        model_bench.stated_noise()


def test_received_run_only_without_errors():
    assert model_bench.received_run({"cid_run_bits": 74.0, "cid_errors": 0.0}) == 74
    assert model_bench.received_run({"cid_run_bits": 74.0, "cid_errors": 3.0}) == 0


def test_crossing_error_wraps_into_half_a_unit():
    assert model_bench.crossing_error(393.5, 275.0) == pytest.approx(118.5)
    assert model_bench.crossing_error(10.0, 480.0) == pytest.approx(30.0)
    assert model_bench.crossing_error(480.0, 10.0) == pytest.approx(-30.0)


def test_model_crossing_printed_against_the_transistors(tmp_path, monkeypatch, capsys):
    fake_bench(monkeypatch, tmp_path, "")
    plain = "offset_code = 64\nphase_code = 23\nbit_errors = 0\nbits_checked = 1000\neye_height_mv = 500\n" \
            "eye_width_ui = 0.7\ndata_crossing_ps = 281.5\n"
    monkeypatch.setattr(model_bench, "run_model",
                        lambda program, params, plusargs, folder, name, *rest: plain if "no_logic" in plusargs
                        else TRAINED)
    model_bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert "model_crossing_ps = 281.5" in lines
    assert "model_crossing_error_ps = 11.5" in lines
    assert "clkb_spacing_ps = 500.0" in lines
