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


def receiver_sweep(first_ratio, second_ratio, frequency, side="outp"):
    _, stage_input, first_output, second_output = loop.SIDES[side]
    detector = np.full(frequency.shape, 1e-4 + 0j)
    first = detector * closed_loop(first_ratio, loop.FIRST_GAIN, 0.35)
    second = first * closed_loop(second_ratio, loop.SECOND_GAIN, 0.24)
    return [(stage_input, detector), (first_output, first), (second_output, second)]


def write_both(folder, frequency, outp, outn):
    """Both excitations, each given as its (first, second) return ratios."""
    write_sweep(folder / "loop_p.dat", frequency, receiver_sweep(*outp, frequency, "outp"))
    write_sweep(folder / "loop_n.dat", frequency, receiver_sweep(*outn, frequency, "outn"))


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                            capture_output=True, text=True, check=True)
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


FREQUENCY = np.logspace(5, 10, 401)


def test_two_pole_margin():
    ratio = two_pole(FREQUENCY, 100, 1e5, 2e7)
    expected = analytic_margin(100, 1e5, 2e7)
    margin = loop.phase_margin(*loop.return_ratio(FREQUENCY, closed_loop(ratio, -4.0, 0.3), -4.0))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < expected < 75


def test_three_pole_gain_margin():
    # 100 / (1 + s/p)^3 at p = 1 MHz passes -180 degrees at sqrt(3) p, where |T| is 100 / 8
    s = 1j * FREQUENCY / 1e6
    ratio = 100 / (1 + s) ** 3
    frequency, measured = loop.return_ratio(FREQUENCY, closed_loop(ratio, -4.0, 0.3), -4.0)
    assert loop.gain_margin(frequency, measured) == pytest.approx(-20 * np.log10(100 / 8), abs=0.1)


def test_gain_margin_bound_without_crossing():
    ratio = two_pole(FREQUENCY, 100, 1e5, 1e7)
    frequency, measured = loop.return_ratio(FREQUENCY, closed_loop(ratio, -4.0, 0.3), -4.0)
    expected = -20 * np.log10(abs(two_pole(np.array([1e9]), 100, 1e5, 1e7)[0]))
    assert frequency[-1] == pytest.approx(1e9)
    assert loop.gain_margin(frequency, measured) == pytest.approx(expected, abs=0.1)


def test_stages_not_swapped(tmp_path):
    frequency = FREQUENCY
    steep = two_pole(frequency, 100, 1e5, 1e7)
    gentle = two_pole(frequency, 100, 1e5, 1e8)
    for first, second in ((steep, gentle), (gentle, steep)):
        write_both(tmp_path, frequency, (first, second), (first, second))
        figures = run_script(tmp_path)
        expected_first = analytic_margin(100, 1e5, 1e7 if first is steep else 1e8)
        expected_second = analytic_margin(100, 1e5, 1e7 if second is steep else 1e8)
        assert figures["pm_first_deg"] == pytest.approx(expected_first, abs=0.5)
        assert figures["pm_second_deg"] == pytest.approx(expected_second, abs=0.5)
        assert abs(expected_first - expected_second) > 20


def test_lower_ota_of_each_stage(tmp_path):
    frequency = FREQUENCY
    steep = two_pole(frequency, 100, 1e5, 1e7)
    gentle = two_pole(frequency, 100, 1e5, 1e8)
    low, high = analytic_margin(100, 1e5, 1e7), analytic_margin(100, 1e5, 1e8)
    for outp, outn in (((steep, gentle), (gentle, steep)), ((gentle, steep), (steep, gentle))):
        write_both(tmp_path, frequency, outp, outn)
        figures = run_script(tmp_path)
        assert figures["pm_first_deg"] == pytest.approx(low, abs=0.5)
        assert figures["pm_second_deg"] == pytest.approx(low, abs=0.5)
        side = "outp" if outp[0] is steep else "outn"
        other = "outn" if side == "outp" else "outp"
        assert figures[f"pm_first_{side}_deg"] == pytest.approx(low, abs=0.5)
        assert figures[f"pm_first_{other}_deg"] == pytest.approx(high, abs=0.5)


def test_no_crossing_fails():
    ratio = two_pole(FREQUENCY, 0.5, 1e5, 1e7)
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, ratio)


def test_short_sweep_fails():
    frequency = np.logspace(5, 7, 101)
    gain = closed_loop(two_pole(frequency, 100, 1e5, 2e7), -4.0, 0.3)
    with pytest.raises(ValueError):
        loop.return_ratio(frequency, gain, -4.0)


def test_one_excitation_missing_fails(tmp_path):
    ratio = two_pole(FREQUENCY, 100, 1e5, 1e7)
    write_sweep(tmp_path / "loop_p.dat", FREQUENCY, receiver_sweep(ratio, ratio, FREQUENCY))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_garbled_file_fails(tmp_path):
    ratio = two_pole(FREQUENCY, 100, 1e5, 1e7)
    write_sweep(tmp_path / "loop_n.dat", FREQUENCY, receiver_sweep(ratio, ratio, FREQUENCY, "outn"))
    (tmp_path / "loop_p.dat").write_text("frequency v(xrx.outp)\n1e5 0.1 nonsense\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_recorded_case():
    frequency, vectors = loop.read_sweep(ROOT / "tests" / "cases" / "loop_two_pole.dat")
    (first, _), (second, _) = loop.side_margins(frequency, vectors, "outp")
    assert first == pytest.approx(analytic_margin(100, 1e5, 1e7), abs=0.5)
    assert second == pytest.approx(analytic_margin(100, 1e5, 1e8), abs=0.5)
