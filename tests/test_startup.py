import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import startup
from waveform import BenchError


def record(tau_positive=50e-6, tau_negative=50e-6, dout_high_until=0.0):
    time = np.linspace(0, 1.5e-3, 15001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.2
    ramp = 9e-6
    after = np.clip(time - ramp, 0, None)
    positive = 0.6 + 0.3 * np.exp(-after / tau_positive)
    negative = 0.6 - 0.3 * np.exp(-after / tau_negative)
    dout = np.where(time < dout_high_until, 1.2, 0.0)
    return time, supply, dout, positive, negative


def expected(tau):
    return tau * np.log(0.3 / 5e-3) * 1e6


def test_known_answer():
    figure = startup.measure(*record(50e-6, 50e-6))["settle_us"]
    assert figure == pytest.approx(expected(50e-6), abs=0.5)


def test_slower_output_wins_in_either_order():
    one = startup.measure(*record(50e-6, 100e-6))["settle_us"]
    two = startup.measure(*record(100e-6, 50e-6))["settle_us"]
    assert one == pytest.approx(expected(100e-6), abs=0.5)
    assert two == pytest.approx(one, abs=0.5)


def test_dout_high_counts():
    figure = startup.measure(*record(10e-6, 10e-6, dout_high_until=400e-6))["settle_us"]
    assert figure == pytest.approx(400 - 9, abs=0.5)


def test_unsettled_record_has_no_value():
    assert np.isnan(startup.measure(*record(600e-6, 50e-6))["settle_us"])


def run_script(folder):
    script = Path(__file__).resolve().parent.parent / "scripts" / "startup.py"
    return subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_reads_a_folder(tmp_path):
    time, supply, dout, positive, negative = record()
    rows = [" time v(vdd) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2)"]
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, supply, dout, positive, negative)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(expected(50e-6), abs=0.5)


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "startup.dat").write_text(" time v(vdd)\n0 0\n1e-6 zero\n2e-6 1\n")
    assert run_script(tmp_path).returncode != 0
    with pytest.raises(BenchError):
        startup.from_folder(tmp_path)
