import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_slip"


def folder_with(tmp_path, **changes):
    """The case's transistor step and its parameter file, with some parameters replaced."""
    tmp_path.mkdir(exist_ok=True)
    shutil.copy(CASE / "compare_40dbm.dat", tmp_path / "compare_40dbm.dat")
    lines = []
    for line in (CASE / "parameters.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0])(float(words[1])):.9g}"
        lines.append(line)
    assert not changes, f"no such parameters: {sorted(changes)}"
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("\n".join(lines) + "\n")
    return tmp_path, parameters


def error_db(tmp_path, **changes):
    return bench.step_error(*folder_with(tmp_path, **changes), -40)[2]


def test_recorded_step_is_met(tmp_path):
    assert abs(error_db(tmp_path)) < 1.5


def test_half_the_match_gain_moves_the_error_by_the_square_law(tmp_path):
    nominal = error_db(tmp_path / "nominal")
    halved = error_db(tmp_path / "halved", match_gain=lambda gain: 0.5 * gain)
    assert halved - nominal == pytest.approx(-12.0, abs=0.5)


def test_a_linear_detector_moves_the_error(tmp_path):
    nominal = error_db(tmp_path / "nominal")
    linear = error_db(tmp_path / "linear", detector_exponent=lambda exponent: 1.0)
    assert abs(linear - nominal) > 3.0


def test_a_parameter_file_short_of_a_parameter_stops_the_model(tmp_path):
    folder, parameters = folder_with(tmp_path)
    lines = [line for line in parameters.read_text().splitlines() if not line.startswith("amplifier2_limit_v")]
    parameters.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.model_step(folder, parameters, -40)
