import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "core_step.py"


def write_folder(folder, step=0.150, baseline=0.004, noise="onoise_total = 2.000000e-03"):
    """A fast power edge at 50 ns to a settled step on the core's own comparator input."""
    time = np.arange(0, 0.55e-6, 1e-9)
    envelope = np.clip((time - 50e-9) / 10e-9, 0, 1)
    differential = baseline + step * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 30e-9))
    rows = ["time v(env) v(xcore.op2) v(xcore.on2)"]
    rows += [f"{t:.9e} {e:.9e} {0.6 + d / 2:.9e} {0.6 - d / 2:.9e}" for t, e, d in zip(time, envelope, differential)]
    (folder / "core_step.dat").write_text("\n".join(rows) + "\n")
    (folder / "noise.txt").write_text(noise + "\n")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, figures


def test_known_step_over_noise(tmp_path):
    write_folder(tmp_path)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["step_mv"]) == pytest.approx(150, abs=0.1)
    assert float(figures["step_over_noise"]) == pytest.approx(75, abs=0.1)


def test_missing_record_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "core_step.dat").unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "step_over_noise" not in figures


def test_missing_noise_fails(tmp_path):
    write_folder(tmp_path, noise="")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "step_over_noise" not in figures


def test_garbled_record_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "core_step.dat").write_text("time v(env) v(xcore.op2)\n0 nan\n1e-9 x 0\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "step_over_noise" not in figures


def test_negative_step_fails(tmp_path):
    write_folder(tmp_path, step=-0.150)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "step_over_noise" not in figures
