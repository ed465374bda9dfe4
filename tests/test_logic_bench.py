import re
import subprocess

import numpy as np
import pytest

from gabrel import logic_bench
from gabrel.logic_bench import BenchError

CASE_OUTPUT = """training_cycles = 4025
trained = 1
status = 0
slew_violations = 0
verdict train_prbs7 pass 0
logic_bench.sv:505: $finish called at 20574781000 (1fs)
"""


def test_verdict_of_a_known_output():
    assert logic_bench.verdict("train_prbs7", 0, CASE_OUTPUT) is True
    failing = CASE_OUTPUT.replace("verdict train_prbs7 pass 0", "problem: x\nverdict train_prbs7 fail 1")
    assert logic_bench.verdict("train_prbs7", 0, failing) is False


@pytest.mark.parametrize("text", [
    "trained = 1\n",
    "verdict train_prbs7 passed 0\n",
    "verdict train_prbs7 pass\n",
    "verdict train_prbs31 pass 0\n",
    "verdict train_prbs7 pass 2\n",
    "verdict train_prbs7 fail 0\n",
    "verdict train_prbs7 pass 0\nverdict train_prbs7 pass 0\n",
])
def test_garbled_or_missing_verdict_fails(text):
    with pytest.raises(BenchError):
        logic_bench.verdict("train_prbs7", 0, text)


def test_verdict_of_a_crashed_run_fails():
    with pytest.raises(BenchError):
        logic_bench.verdict("train_prbs7", 1, CASE_OUTPUT)


def test_unknown_output_count():
    assert logic_bench.unknown_outputs(0, "unknown_outputs_in_reset = 3\nreset_unknown_outputs = 3\n") == 3
    with pytest.raises(BenchError):
        logic_bench.unknown_outputs(0, "unknown_outputs_in_reset = 3\n")
    with pytest.raises(BenchError):
        logic_bench.unknown_outputs(0, "reset_unknown_outputs = x\n")


def test_trim_code_centres_the_thresholds():
    assert logic_bench.trim_code(0.020, -0.010, 0.001, 0.008) == pytest.approx(69.0)
    assert logic_bench.trim_code(0.010, -0.020, 0.001, 0.008) == pytest.approx(59.0)
    with pytest.raises(BenchError):
        logic_bench.trim_code(0.200, 0.150, 0.001, 0.008)


def test_weakest_pulse_of_a_fast_edge_response():
    step_dt = 5e-12
    index = np.arange(400)
    response = np.where(index >= 20, 0.1 * np.exp(-(index - 20) * step_dt / 40e-12), 0.0)
    assert logic_bench.weakest_pulse(step_dt, response) == pytest.approx(0.1, rel=0.02)


def test_weakest_pulse_falls_with_a_long_tail():
    step_dt = 5e-12
    time = np.arange(800) * step_dt
    fast = logic_bench.weakest_pulse(step_dt, 0.1 * np.exp(-time / 40e-12))
    slow = logic_bench.weakest_pulse(step_dt, 0.1 * np.exp(-time / 400e-12))
    assert fast > slow
    # after a run of six, an isolated edge meets the tail of the previous one: 0.1 (1 - e^-1.25) at most
    assert slow < 0.1 * (1 - np.exp(-500e-12 / 400e-12)) + 1e-3


def test_parameter_file_needs_its_keys(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# hand-written\ncorner tt\nlatch_up_v 0.02\nlatch_down_v -0.02\ndac_lsb_v 0.0015\n"
                    "dac_unit_v 0.012\nstep_dt 5e-12\nstep_response 0 0.1 0.05\n")
    assert logic_bench.read_parameters(path)["step_response"].size == 3
    path.write_text(path.read_text().replace("dac_unit_v 0.012\n", ""))
    with pytest.raises(BenchError):
        logic_bench.read_parameters(path)
    path.write_text(path.read_text() + "dac_unit_v twelve\n")
    with pytest.raises(BenchError):
        logic_bench.read_parameters(path)


def test_pass_map_reading():
    passes = logic_bench.pass_map("centre_code = 17\npass_map = fffffff3fffffffc\n")
    assert passes[:3] == [False, False, True]
    assert passes[34] is False and passes[35] is False and passes[36] is True
    assert logic_bench.pass_map("pass_map = fffffff3\n") is None
    assert logic_bench.pass_map("") is None


def test_end_skew_moves_the_closed_part_to_the_middle():
    codes = np.array([0.0, 63.0])
    delays = np.array([600e-12, 600e-12 + 63 * 15e-12])
    passes = [not 34 <= code <= 35 and code > 1 for code in range(64)]
    # the closed part at 34.5 must move 3 codes (45 ps) lower, which a skew of 45 ps does
    assert logic_bench.end_skew(passes, codes, delays) == pytest.approx(45e-12)
    passes = [not 20 <= code <= 21 for code in range(64)]
    assert logic_bench.end_skew(passes, codes, delays) == pytest.approx(500e-12 - 165e-12)
    assert logic_bench.end_skew([True] * 64, codes, delays) is None
    assert logic_bench.end_skew([code > 2 for code in range(64)], codes, delays) is None
    assert logic_bench.end_skew(None, codes, delays) is None


def test_end_run_case_alone_on_the_ff_file():
    listed = logic_bench.skew_cases(100e-12, 450e-12)
    names = [name for name, _ in listed]
    assert names == [f"skew_{index}" for index in range(9)]
    arguments = dict(listed)
    assert f"+params={logic_bench.END_PARAMETERS}" in arguments["skew_0"]
    assert "+expect_end_rule=1" in arguments["skew_0"]
    assert "+skew_ps=450.0" in arguments["skew_0"]
    for name in names[1:]:
        assert f"+params={logic_bench.PARAMETERS}" in arguments[name]
        assert not any(word.startswith("+expect_end_rule") for word in arguments[name])
    assert logic_bench.END_PARAMETERS.name == "model_ff.params"
    assert logic_bench.PARAMETERS.name == "model_tt.params"


def test_sweep_covers_a_whole_unit_interval():
    listed = logic_bench.skew_cases(100e-12, 0.0)
    skews = sorted(float(next(word for word in words if word.startswith("+skew_ps="))[9:])
                   for name, words in listed if name != "skew_0")
    assert skews == pytest.approx(sorted((100 + 62.5 * step) % 500 for step in range(1, 9)), abs=0.05)
    assert len(set(round(skew) for skew in skews)) == 8


def test_probe_and_fixed_cases_read_their_own_file(tmp_path):
    name, words = logic_bench.probe_case()
    assert name == "train_prbs7_ff" and f"+params={logic_bench.END_PARAMETERS}" in words
    expected = {"expected_trim": 64.0, "expected_half_width": 16.0, "half_width_tolerance": 5.0}
    for _, words in logic_bench.cases(expected):
        assert f"+params={logic_bench.PARAMETERS}" in words
    for _, words in logic_bench.cases(expected, tmp_path / "other.params"):
        assert f"+params={tmp_path / 'other.params'}" in words


def test_generated_files_name_their_corner():
    for path, corner in ((logic_bench.PARAMETERS, "tt"), (logic_bench.END_PARAMETERS, "ff")):
        first = path.read_text().splitlines()[0]
        assert first.startswith(f"# generated at {corner} by python3 -m gabrel.characterise")
        assert f"\ncorner {corner}\n" in path.read_text()


TRIM_BENCH = """`timescale 1ns/1ps
module trim_probe;
  logic clock = 0, reset_n = 0, start = 0, latch = 0, busy, done;
  logic [1:0] status;
  logic [6:0] target_code, present_code, code_up, code_down, trim;
  int up, down, pair_code;

  always #2 clock = ~clock;

  // a hysteretic latch: set at up and above, reset at down and below, held between
  always @(posedge clock)
    if (present_code >= up) latch <= 1'b1;
    else if (present_code <= down) latch <= 1'b0;

  offset_cal calibrate (.clock, .reset_n, .start, .latch, .present_code, .target_code, .busy, .done, .status,
                        .code_up, .code_down, .trim);
  code_slew slew (.clock, .reset_n, .target(target_code), .present(present_code));

  initial begin
    repeat (3) @(posedge clock);
    reset_n = 1;
    for (int pair = 0; $value$plusargs($sformatf("pair%0d=%%d", pair), pair_code); pair++) begin
      up = pair_code / 1000;
      down = pair_code % 1000;
      @(posedge clock) start <= 1;
      @(posedge clock) start <= 0;
      wait (busy);
      wait (done);
      @(posedge clock);
      $display("pair %0d %0d status %0d trim %0d up %0d down %0d", up, down, status, trim, code_up, code_down);
    end
    $finish;
  end
endmodule
"""

TRIM_LINE = re.compile(r"^pair (\d+) (\d+) status (\d+) trim (\d+) up (\d+) down (\d+)$", re.M)


def run_trim_probe(folder, pairs):
    program = folder / "trim_probe.vvp"
    bench = folder / "trim_probe.sv"
    bench.write_text(TRIM_BENCH)
    sources = [bench, logic_bench.ROOT / "rtl" / "offset_cal.sv", logic_bench.ROOT / "rtl" / "code_slew.sv"]
    subprocess.run([logic_bench.IVERILOG, "-g2012", "-s", "trim_probe", "-o", str(program), *map(str, sources)],
                   check=True)
    words = [f"+pair{index}={1000 * up + down}" for index, (up, down) in enumerate(pairs)]
    done = subprocess.run([logic_bench.VVP, "-n", str(program), *words], capture_output=True, text=True)
    assert done.returncode == 0 and "ERROR" not in done.stdout + done.stderr, done.stdout + done.stderr
    found = [tuple(int(value) for value in line) for line in TRIM_LINE.findall(done.stdout)]
    assert len(found) == len(pairs)
    return found


def test_trim_rounds_a_half_code_down(tmp_path):
    known = {(82, 47): 64, (81, 48): 64, (81, 47): 64, (80, 47): 63, (82, 48): 65, (83, 48): 65, (83, 47): 65,
             (2, 1): 1, (1, 0): 0, (127, 126): 126, (87, 55): 71}
    for up, down, status, trim, code_up, code_down in run_trim_probe(tmp_path, list(known)):
        assert (status, code_up, code_down) == (0, up, down)
        assert trim == known[(up, down)], (up, down)


def test_trim_lies_a_quarter_code_under_the_midpoint_on_average(tmp_path):
    pairs = [(up, down) for up in range(74, 90) for down in range(40, 56)]
    found = run_trim_probe(tmp_path, pairs)
    errors = [trim - (up + down) / 2 for up, down, status, trim, _, _ in found]
    assert all(status == 0 for _, _, status, *_ in found)
    assert sorted(set(errors)) == [-0.5, 0.0]
    assert np.mean(errors) == pytest.approx(-0.25)


def test_trim_falls_back_when_the_latch_never_sets(tmp_path):
    (found,) = run_trim_probe(tmp_path, [(128, 40)])
    assert found[2:4] == (2, 64)
