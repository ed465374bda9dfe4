import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gabrel import characterise

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(eye_height_mv|eye_width_ui) = (\S+)$", re.M)

PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("eye")
    output = folder / "eye_probe.vvp"
    sources = [ROOT / "model" / "parameters.sv", ROOT / "model" / "eye_monitor.sv",
               ROOT / "tests" / "cases" / "eye_probe.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "eye_probe", "-o", str(output)] + [str(path) for path in sources],
                   check=True)
    return output


def measure(program, *plusargs, params=PARAMS):
    done = subprocess.run(["vvp", "-n", str(program), f"+params={params}", *plusargs], capture_output=True, text=True)
    return done, dict((name, float(value)) for name, value in FIGURE.findall(done.stdout))


def test_width_shrinks_by_the_crossing_spread(program):
    swing_mv = characterise.read_params(PARAMS)["limiter_swing_v"][0] * 1.0e3
    for spread, width in ((0, 1.00), (25, 0.90), (50, 0.80)):
        done, figures = measure(program, f"+spread_ps={spread}")
        assert done.returncode == 0
        assert figures["eye_width_ui"] == pytest.approx(width, abs=0.015)
        assert figures["eye_height_mv"] == pytest.approx(2 * swing_mv, abs=1.0)


def test_inverted_data_closes_the_eye(program):
    done, figures = measure(program, "+inverted=1")
    assert figures["eye_width_ui"] == 0.0
    assert figures["eye_height_mv"] < 0


def test_too_few_bits_fail(program):
    done, figures = measure(program, "+bits=20")
    assert "ERROR" in done.stdout + done.stderr
    assert figures["eye_height_mv"] < 0


def test_missing_parameter_file_fails(program, tmp_path):
    done, figures = measure(program, params=tmp_path / "absent.params")
    assert done.returncode != 0
    assert not figures


def edge_params(folder, edge):
    text = PARAMS.read_text()
    text, count = re.subn(r"(?m)^limiter_edge_s .*$", f"limiter_edge_s {edge:.6e}", text)
    assert count == 1
    path = folder / f"edge_{edge:.1e}.params"
    path.write_text(text)
    return path


def test_an_edge_longer_than_a_unit_interval_closes_a_lone_bit(program, tmp_path):
    done, figures = measure(program, params=edge_params(tmp_path, 0.8e-9))
    assert done.returncode == 0 and "FATAL" not in done.stdout + done.stderr
    assert figures["eye_height_mv"] < 0


def test_an_edge_beyond_the_model_range_fails(program, tmp_path):
    done, figures = measure(program, params=edge_params(tmp_path, 2.5e-9))
    assert "limiter_edge_s is out of range" in done.stdout + done.stderr
    assert not figures
