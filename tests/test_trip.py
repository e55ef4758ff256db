import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import trip
from waveform import BenchError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trip.py"
SUPPLY = 1.2


def ramp_record(step, trip_level, baseline=0.002, delay=20e-9, spacing=1e-9):
    """A ramp to a settled step, with dout rising a delay after the differential passes trip_level."""
    time = np.arange(0, 2.0e-6, spacing)
    share = np.clip((time - 0.1e-6) / 1.5e-6, 0, 1)
    differential = baseline + step * share
    crossing = np.interp(trip_level, differential - baseline, time)
    dout = np.where(time > crossing + delay, SUPPLY, 0.0)
    return time, share, dout, differential, np.full(time.shape, SUPPLY)


def write_folder(folder, record, noise="onoise_total = 2.000000e-03"):
    time, envelope, dout, differential, supply = record
    with open(folder / "trip.dat", "w") as handle:
        handle.write("time v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)\n")
        for row in zip(time, envelope, dout, 0.8 + differential, np.full(time.shape, 0.8), supply):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "noise.txt").write_text(noise + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_known_trip():
    time, envelope, dout, differential, supply = ramp_record(0.150, 0.050, delay=0)
    figures = trip.measure(time, envelope, dout, differential, supply, 2e-3)
    assert figures["trip_mv"] == pytest.approx(50, abs=0.3)
    assert figures["half_step_mv"] == pytest.approx(75, abs=0.1)
    assert figures["trip_over_noise"] == pytest.approx(25, abs=0.2)
    assert figures["trip_over_half_step"] == pytest.approx(2 / 3, abs=0.01)


def test_delay_counts_in_the_trip():
    time, envelope, dout, differential, supply = ramp_record(0.150, 0.050, delay=100e-9)
    figures = trip.measure(time, envelope, dout, differential, supply, 2e-3)
    assert figures["trip_mv"] == pytest.approx(50 + 150 * 100 / 1500, abs=0.3)


def test_falling_edge_is_not_the_trip():
    time, envelope, dout, differential, supply = ramp_record(0.150, 0.050)
    falling = np.where(time > 1.7e-6, 0.0, dout)
    figures = trip.measure(time, envelope, falling, differential, supply, 2e-3)
    assert figures["trip_mv"] == pytest.approx(50 + 150 * 20 / 1500, abs=0.3)
    with pytest.raises(BenchError):
        trip.measure(time, envelope, np.zeros_like(time), differential, supply, 2e-3)


def test_script_prints_figures(tmp_path):
    write_folder(tmp_path, ramp_record(0.200, 0.060, delay=0))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["trip_over_noise"]) == pytest.approx(30, abs=0.3)
    assert float(figures["trip_over_half_step"]) == pytest.approx(0.6, abs=0.01)


def test_dout_high_at_idle_fails():
    time, envelope, dout, differential, supply = ramp_record(0.150, 0.050)
    with pytest.raises(BenchError):
        trip.measure(time, envelope, np.full(time.shape, SUPPLY), differential, supply, 2e-3)


def test_missing_noise_fails(tmp_path):
    write_folder(tmp_path, ramp_record(0.150, 0.050), noise="")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip_over" not in result.stdout


def test_missing_record_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip_over" not in result.stdout


def test_garbled_record_fails(tmp_path):
    (tmp_path / "trip.dat").write_text("time v(dout)\n0 nan\n1e-9 x\n2e-9 0\n")
    (tmp_path / "noise.txt").write_text("onoise_total = 2e-3\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip_over" not in result.stdout


def test_recorded_case():
    folder = ROOT / "tests" / "cases" / "trip_ramp"
    result = run(folder)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["trip_over_half_step"]) == pytest.approx(0.8, abs=0.01)
