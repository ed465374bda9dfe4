import re
import shutil
import subprocess
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(rises|falls|last_fall_ps|latch_output_delay_ps) = (\S+)$", re.M)
BASE = ROOT / "tests" / "cases" / "model_tt.params"
HOLD_KEYS = ("latch_hold", "latch_hold_time_s", "latch_hold_window_s")

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    output = folder / "latch_probe.vvp"
    sources = [ROOT / "model" / "parameters.sv", ROOT / "model" / "pulse_rx.sv", ROOT / "tests" / "cases" / "latch_probe.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "latch_probe", "-o", str(output)] + [str(path) for path in sources],
                   check=True)
    return output


def params_file(folder, name, **values):
    """The tt parameters with the hold keys given here (a value of None leaves the key out)."""
    lines = [line for line in BASE.read_text().splitlines() if line.split()[:1] and line.split()[0] not in HOLD_KEYS]
    lines += [f"{key} {value}" for key, value in values.items() if value is not None]
    path = folder / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(program, params, *plusargs):
    done = subprocess.run(["vvp", "-n", str(program), f"+params={params}", *plusargs], capture_output=True, text=True)
    return done, dict((name, float(value)) for name, value in FIGURE.findall(done.stdout))


def test_a_held_latch_keeps_its_state_at_zero_input(program, tmp_path):
    params = params_file(tmp_path, "held", latch_hold=1, latch_hold_time_s=40e-9, latch_hold_window_s=40e-9)
    done, figures = run(program, params)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["rises"] == 1
    assert figures["falls"] == 0


def test_a_fading_latch_takes_the_input_sign_after_its_hold_time(program, tmp_path):
    # the last kick point is at 1976 ps and the quiet points fall on 2001 + 25 k ps
    params = params_file(tmp_path, "fading", latch_hold=0, latch_hold_time_s=5e-9, latch_hold_window_s=40e-9)
    done, figures = run(program, params)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["rises"] == 1
    assert figures["falls"] == 1
    assert figures["last_fall_ps"] == pytest.approx(7001 + figures["latch_output_delay_ps"], abs=0.2)
    params = params_file(tmp_path, "longer", latch_hold=0, latch_hold_time_s=10e-9, latch_hold_window_s=40e-9)
    done, figures = run(program, params)
    assert figures["last_fall_ps"] == pytest.approx(12001 + figures["latch_output_delay_ps"], abs=0.2)


def test_a_fading_latch_keeps_a_state_that_the_input_sign_agrees_with(program, tmp_path):
    params = params_file(tmp_path, "agrees", latch_hold=0, latch_hold_time_s=5e-9, latch_hold_window_s=40e-9)
    done, figures = run(program, params, "+quiet_mv=1.0")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["falls"] == 0


def test_hold_keys_missing_or_in_disagreement_stop_the_run(program, tmp_path):
    for name, values in (("missing", dict(latch_hold=1, latch_hold_time_s=None, latch_hold_window_s=40e-9)),
                         ("disagrees", dict(latch_hold=1, latch_hold_time_s=5e-9, latch_hold_window_s=40e-9)),
                         ("too_long", dict(latch_hold=0, latch_hold_time_s=50e-9, latch_hold_window_s=40e-9)),
                         ("garbled", dict(latch_hold=0, latch_hold_time_s="5e-9x", latch_hold_window_s=40e-9))):
        done, figures = run(program, params_file(tmp_path, name, **values))
        assert done.returncode != 0, name
        assert "falls" not in figures, name
