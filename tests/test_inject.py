import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import inject
from waveform import BenchError

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "inject.py"


def write_record(path, step, edge=0.2e-6, drive_high=1.0, stop=0.95e-6):
    # uneven time steps, a slow droop and a ripple that averages out over the windows
    time = np.cumsum(np.tile([2e-9, 3e-9, 5e-9], 200))
    time = time[time <= stop]
    drive = np.where(time >= edge, drive_high, 0.0)
    rise = 1 - np.exp(-np.clip(time - edge, 0, None) / 80e-9)
    voltage = 0.02 + step * rise - 200 * (time - edge) + 0.5e-3 * np.sin(2 * np.pi * 40e6 * time)
    rows = ["time v(env) vd"] + [f"{t:.12e} {d:.6e} {v:.9e}" for t, d, v in zip(time, drive, voltage)]
    path.write_text("\n".join(rows) + "\n")


def folder_with(tmp_path, rf, injected):
    write_record(tmp_path / "inject_rf.dat", rf)
    write_record(tmp_path / "inject_test.dat", injected, drive_high=1.2)
    return tmp_path


def test_known_ratio(tmp_path):
    figures = inject.measure(folder_with(tmp_path, 0.200, 0.180))
    assert figures["rf_step_mv"] == pytest.approx(200, abs=2)
    assert figures["inject_step_mv"] == pytest.approx(180, abs=2)
    assert figures["step_ratio_db"] == pytest.approx(20 * math.log10(0.9), abs=0.05)
    assert figures["inject_sign"] == 1


def test_factor_of_two_in_both_orders(tmp_path):
    low = inject.measure(folder_with(tmp_path, 0.200, 0.100))["step_ratio_db"]
    high = inject.measure(folder_with(tmp_path, 0.100, 0.200))["step_ratio_db"]
    assert low == pytest.approx(-6.02, abs=0.1)
    assert high == pytest.approx(6.02, abs=0.1)


def test_sourced_current_has_no_ratio(tmp_path):
    figures = inject.measure(folder_with(tmp_path, 0.200, -0.180))
    assert math.isnan(figures["step_ratio_db"])
    assert figures["inject_sign"] == -1
    assert figures["inject_step_mv"] == pytest.approx(-180, abs=2)


def test_falling_rf_step_has_no_ratio(tmp_path):
    figures = inject.measure(folder_with(tmp_path, -0.200, 0.180))
    assert math.isnan(figures["step_ratio_db"])


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "inject_rf.dat", 0.2, stop=0.8e-6)
    write_record(tmp_path / "inject_test.dat", 0.2)
    with pytest.raises(BenchError):
        inject.measure(tmp_path)


def test_idle_drive_fails(tmp_path):
    write_record(tmp_path / "inject_rf.dat", 0.2)
    write_record(tmp_path / "inject_test.dat", 0.2, drive_high=0.0)
    with pytest.raises(BenchError):
        inject.measure(tmp_path)


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    done = run_script(folder_with(tmp_path, 0.200, 0.180))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["step_ratio_db"]) == pytest.approx(-0.915, abs=0.05)
    assert printed["inject_sign"] == "1"


def test_sourced_current_prints_nan(tmp_path):
    done = run_script(folder_with(tmp_path, 0.200, -0.180))
    assert done.returncode == 0, done.stderr
    assert "step_ratio_db = nan" in done.stdout
    assert "inject_sign = -1" in done.stdout


def test_missing_file_fails(tmp_path):
    write_record(tmp_path / "inject_rf.dat", 0.2)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "step_ratio_db" not in done.stdout


def test_garbled_file_fails(tmp_path):
    folder_with(tmp_path, 0.200, 0.180)
    text = (tmp_path / "inject_test.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "inject_test.dat").write_text("\n".join(text) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "step_ratio_db" not in done.stdout
