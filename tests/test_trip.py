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


def step_record(step, trip_level=None, delay=20e-9, baseline=0.002, spacing=0.2e-9):
    """A fast power edge at 50 ns to a settled step, run to 0.6 us, dout rising a delay after the
    differential passes trip_level (0.3 of the step unless given)."""
    time = np.arange(0, 0.6e-6, spacing)
    share = np.clip((time - 50e-9) / 10e-9, 0, 1)
    differential = baseline + step * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / 30e-9))
    level = 0.3 * step if trip_level is None else trip_level
    crossing = np.interp(level, differential - baseline, time)
    dout = np.where(time > crossing + delay, SUPPLY, 0.0)
    return time, share, dout, differential, np.full(time.shape, SUPPLY)


def ramp_record(step, trip_level, baseline=0.002, delay=20e-9, spacing=1e-9, after=5e-9):
    """A 1.5 us power ramp from 50 ns, dout rising a delay after the differential passes
    trip_level, and the record ending shortly after, as the bench's stop does."""
    time = np.arange(0, 1.7e-6, spacing)
    share = np.clip((time - 50e-9) / 1.5e-6, 0, 1)
    differential = baseline + step * share
    crossing = np.interp(trip_level, differential - baseline, time)
    dout = np.where(time > crossing + delay, SUPPLY, 0.0)
    keep = time <= crossing + delay + after
    return tuple(values[keep] for values in (time, share, dout, differential, np.full(time.shape, SUPPLY)))


def write_record(path, record):
    time, envelope, dout, differential, supply = record
    with open(path, "w") as handle:
        handle.write("time v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd)\n")
        for row in zip(time, envelope, dout, 0.8 + differential, np.full(time.shape, 0.8), supply):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_folder(folder, step, ramp, noise="onoise_total = 2.000000e-03"):
    write_record(folder / "trip_step.dat", step)
    write_record(folder / "trip_ramp.dat", ramp)
    (folder / "noise.txt").write_text(noise + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_known_trip():
    figures = trip.measure(step_record(0.150, 0.050), ramp_record(0.150, 0.050), 2e-3)
    assert figures["trip_mv"] == pytest.approx(50, abs=0.3)
    assert figures["half_step_mv"] == pytest.approx(75, abs=0.1)
    assert figures["trip_over_noise"] == pytest.approx(25, abs=0.2)
    assert figures["trip_over_half_step"] == pytest.approx(2 / 3, abs=0.01)


def test_step_and_trip_from_their_own_records():
    # the ramp stops well short of full power, so its level says nothing of the step
    for step, level in ((0.150, 0.040), (0.080, 0.060)):
        figures = trip.measure(step_record(step, level), ramp_record(0.300, level), 2e-3)
        assert figures["half_step_mv"] == pytest.approx(500 * step, abs=0.1)
        assert figures["trip_mv"] == pytest.approx(1000 * level, abs=0.3)


def test_delay_is_taken_off_the_ramp():
    # the ramp moves 0.1 mV/ns, so 100 ns of delay reads 10 mV above the trip
    figures = trip.measure(step_record(0.150, 0.050, delay=100e-9), ramp_record(0.150, 0.050, delay=100e-9), 2e-3)
    assert figures["ramp_trip_mv"] == pytest.approx(60, abs=0.3)
    assert figures["rising_delay_ns"] == pytest.approx(100, abs=2)
    assert figures["trip_mv"] == pytest.approx(50, abs=0.3)
    assert figures["trip_over_half_step"] == pytest.approx(2 / 3, abs=0.01)


@pytest.mark.parametrize("step_delay, expected", [(50e-9, 55.0), (150e-9, 45.0)])
def test_step_delay_is_the_one_taken_off(step_delay, expected):
    # the ramp's dout comes 100 ns after its trip, and only the step's delay is known to the script
    figures = trip.measure(step_record(0.150, 0.050, delay=step_delay), ramp_record(0.150, 0.050, delay=100e-9),
                           2e-3)
    assert figures["trip_mv"] == pytest.approx(expected, abs=0.3)


def test_dout_rising_before_the_step_passes_the_trip_fails():
    with pytest.raises(BenchError, match="before its input passes"):
        trip.measure(step_record(0.150, 0.020, delay=2e-9), ramp_record(0.150, 0.050), 2e-3)


def test_dout_never_rising_on_the_step_fails():
    time, envelope, dout, differential, supply = step_record(0.150)
    with pytest.raises(BenchError, match="never rises on the step"):
        trip.measure((time, envelope, np.zeros_like(dout), differential, supply), ramp_record(0.150, 0.050), 2e-3)


def test_unsettled_step_fails():
    time, envelope, dout, differential, supply = step_record(0.150)
    short = time < 0.3e-6
    with pytest.raises(BenchError):
        trip.measure((time[short], envelope[short], dout[short], differential[short], supply[short]),
                     ramp_record(0.150, 0.050), 2e-3)


def test_trip_above_the_step_fails():
    time, envelope, dout, differential, supply = ramp_record(0.150, 0.050)
    with pytest.raises(BenchError):
        trip.measure(step_record(0.150), (time, envelope, np.zeros_like(time), differential, supply), 2e-3)


def test_script_prints_figures(tmp_path):
    write_folder(tmp_path, step_record(0.200, 0.060), ramp_record(0.200, 0.060))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["trip_over_noise"]) == pytest.approx(30, abs=0.3)
    assert float(figures["trip_over_half_step"]) == pytest.approx(0.6, abs=0.01)


def test_dout_high_at_idle_fails():
    time, envelope, dout, differential, supply = ramp_record(0.150, 0.050)
    with pytest.raises(BenchError):
        trip.measure(step_record(0.150), (time, envelope, np.full(time.shape, SUPPLY), differential, supply),
                     2e-3)


def test_missing_noise_fails(tmp_path):
    write_folder(tmp_path, step_record(0.150), ramp_record(0.150, 0.050), noise="")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip_over" not in result.stdout


@pytest.mark.parametrize("missing", ["trip_step.dat", "trip_ramp.dat"])
def test_missing_record_fails(tmp_path, missing):
    write_folder(tmp_path, step_record(0.150), ramp_record(0.150, 0.050))
    (tmp_path / missing).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip_over" not in result.stdout


def test_garbled_record_fails(tmp_path):
    write_folder(tmp_path, step_record(0.150), ramp_record(0.150, 0.050))
    (tmp_path / "trip_ramp.dat").write_text("time v(dout)\n0 nan\n1e-9 x\n2e-9 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "trip_over" not in result.stdout


def test_recorded_case():
    # sample 1 of the trip bench at tt, its ramp record thinned to every 20th point before 0.78 us
    result = run(ROOT / "tests" / "cases" / "trip_split")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ramp_trip_mv"]) == pytest.approx(70.39, abs=0.1)
    assert float(figures["rising_delay_ns"]) == pytest.approx(95.0, abs=1)
    assert float(figures["trip_mv"]) == pytest.approx(61.31, abs=0.1)
    assert float(figures["half_step_mv"]) == pytest.approx(82.64, abs=0.05)
    assert float(figures["trip_over_half_step"]) == pytest.approx(0.7419, abs=0.002)
