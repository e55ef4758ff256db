import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop  # noqa: E402

SCRIPT = ROOT / "scripts" / "loop.py"


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def analytic_margin(dc_gain, first_pole, second_pole):
    grid = np.logspace(3, 11, 400001)
    ratio = two_pole(grid, dc_gain, first_pole, second_pole)
    index = np.argmin(np.abs(np.abs(ratio) - 1))
    return 180 + np.degrees(np.angle(ratio[index]))


def closed_loop(ratio, ideal, direct):
    return (ideal * ratio + direct) / (1 + ratio)


def write_sweep(path, frequency, columns):
    names = ["frequency"]
    table = [frequency]
    for name, values in columns:
        names += [name, name]
        table += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(table).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def receiver_sweep(first_ratio, second_ratio, frequency):
    detector = np.full(frequency.shape, 1e-4 + 0j)
    first = detector * closed_loop(first_ratio, loop.FIRST_GAIN, 0.35)
    second = first * closed_loop(second_ratio, loop.SECOND_GAIN, 0.24)
    return [("v(xrx.outp)", detector), ("v(xrx.xcore.op1)", first), ("v(xrx.xcore.on2)", second)]


FREQUENCY = np.logspace(5, 10, 401)


def test_two_pole_margin():
    ratio = two_pole(FREQUENCY, 100, 1e5, 2e7)
    expected = analytic_margin(100, 1e5, 2e7)
    margin = loop.phase_margin(FREQUENCY, loop.return_ratio(
        FREQUENCY, closed_loop(ratio, -4.0, 0.3), -4.0))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < expected < 75


def test_stages_not_swapped(tmp_path):
    frequency = FREQUENCY
    steep = two_pole(frequency, 100, 1e5, 1e7)
    gentle = two_pole(frequency, 100, 1e5, 1e8)
    for first, second in ((steep, gentle), (gentle, steep)):
        write_sweep(tmp_path / "loop.dat", frequency, receiver_sweep(first, second, frequency))
        result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                                capture_output=True, text=True, check=True)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        expected_first = analytic_margin(100, 1e5, 1e7 if first is steep else 1e8)
        expected_second = analytic_margin(100, 1e5, 1e7 if second is steep else 1e8)
        assert float(figures["pm_first_deg"]) == pytest.approx(expected_first, abs=0.5)
        assert float(figures["pm_second_deg"]) == pytest.approx(expected_second, abs=0.5)
        assert abs(expected_first - expected_second) > 20


def test_no_crossing_fails():
    ratio = two_pole(FREQUENCY, 0.5, 1e5, 1e7)
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, ratio)


def test_short_sweep_fails():
    frequency = np.logspace(5, 7, 101)
    gain = closed_loop(two_pole(frequency, 100, 1e5, 2e7), -4.0, 0.3)
    with pytest.raises(ValueError):
        loop.return_ratio(frequency, gain, -4.0)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loop.dat").write_text("frequency v(xrx.outp)\n1e5 0.1 nonsense\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_recorded_case():
    frequency, vectors = loop.read_sweep(ROOT / "tests" / "cases" / "loop_two_pole.dat")
    first, second = loop.stage_margins(frequency, vectors)
    assert first == pytest.approx(analytic_margin(100, 1e5, 1e7), abs=0.5)
    assert second == pytest.approx(analytic_margin(100, 1e5, 1e8), abs=0.5)
