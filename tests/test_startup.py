import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import startup
from waveform import BenchError

COLUMNS = ("time", "v(vdd)", "v(bench)", "v(dout)", "v(xrx.xcore.op2)", "v(xrx.xcore.on2)", "v(ready)")


def record(tau_positive=50e-6, tau_negative=50e-6, dout_high_until=0.0, ready_at=0.0, late=0.0, dip=None):
    """A power-up with 10 us ramps: the outputs decay towards 0.6 V from the moment the later ramp passes 90%."""
    time = np.linspace(0, 1.5e-3, 15001)
    supply = np.clip(time / 10e-6, 0, 1) * 1.2
    if dip is not None:
        supply = np.where((time > dip) & (time < dip + 100e-6), 0.8, supply)
    bench = np.clip((time - late) / 10e-6, 0, 1)
    begin = dip + 100e-6 if dip is not None else late + 9e-6
    after = np.clip(time - begin, 0, None)
    positive = 0.6 + 0.3 * np.exp(-after / tau_positive)
    negative = 0.6 - 0.3 * np.exp(-after / tau_negative)
    dout = np.where(time < dout_high_until, 1.2, 0.0)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    return time, supply, bench, dout, ready, positive, negative


def settle(tau):
    return tau * np.log(0.3 / 5e-3) * 1e6


def test_known_answer():
    figure = startup.measure(*record(50e-6, 50e-6))
    assert figure == pytest.approx(settle(50e-6), abs=0.5)


def test_late_bench_current_and_dip_set_the_start():
    late = startup.measure(*record(50e-6, 50e-6, late=1e-3))
    dip = startup.measure(*record(50e-6, 50e-6, dip=0.8e-3))
    assert late == pytest.approx(settle(50e-6), abs=0.5)
    assert dip == pytest.approx(settle(50e-6), abs=0.5)


def test_slower_output_wins_in_either_order():
    one = startup.measure(*record(50e-6, 100e-6))
    two = startup.measure(*record(100e-6, 50e-6))
    assert one == pytest.approx(settle(100e-6), abs=0.5)
    assert two == pytest.approx(one, abs=0.5)


def test_ready_low_counts():
    assert startup.measure(*record(10e-6, 10e-6, ready_at=600e-6)) == pytest.approx(600 - 9, abs=0.5)


@pytest.mark.parametrize("window", [(2e-6, 6e-6), (400e-6, 420e-6), (1.49e-3, 1.5e-3)])
def test_dout_high_anywhere_fails(window):
    # before the supply is up, after the start, and at the end of the record
    signals = list(record(10e-6, 10e-6))
    time = signals[0]
    signals[3] = np.where((time >= window[0]) & (time <= window[1]), 0.5, 0.0)
    with pytest.raises(BenchError, match="dout rises at"):
        startup.measure(*signals)


def test_dout_just_under_the_low_input_level_passes():
    signals = list(record(10e-6, 10e-6))
    signals[3] = np.full_like(signals[0], 0.99 * startup.LOW_INPUT * 1.2)
    assert startup.measure(*signals) == pytest.approx(settle(10e-6), abs=0.5)


def test_script_names_the_case_where_dout_rises(tmp_path):
    for case in startup.CASES:
        write_case(tmp_path, case, record(20e-6, 20e-6, dout_high_until=50e-6 if case == "ramp1ms" else 0.0))
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "ramp1ms: dout rises at 0.0 us" in done.stderr


def test_unsettled_record_has_no_value():
    assert np.isnan(startup.measure(*record(600e-6, 50e-6)))
    assert np.isnan(startup.measure(*record(10e-6, 10e-6, ready_at=2e-3)))


def write_case(folder, case, signals):
    rows = [" " + " ".join(COLUMNS)]
    time, supply, bench, dout, ready, positive, negative = signals
    columns = (time, supply, bench, dout, positive, negative, ready)
    rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / f"startup_{case}.dat").write_text("\n".join(rows) + "\n")


def run_script(folder):
    script = Path(__file__).resolve().parent.parent / "scripts" / "startup.py"
    return subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in output.splitlines()}


@pytest.mark.parametrize("order", [1, -1])
def test_script_takes_the_worst_case(tmp_path, order):
    taus = dict(zip(startup.CASES, [20e-6, 30e-6, 80e-6, 40e-6, 60e-6][::order]))
    for case, tau in taus.items():
        write_case(tmp_path, case, record(tau, tau))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    for case, tau in taus.items():
        assert printed[f"settle_{case}_us"] == pytest.approx(settle(tau), abs=0.5)
    assert printed["settle_us"] == pytest.approx(settle(80e-6), abs=0.5)


def test_case_that_never_settles_fails(tmp_path):
    for case in startup.CASES:
        write_case(tmp_path, case, record(600e-6 if case == "late" else 20e-6, 20e-6))
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "settle_late_us" in done.stderr


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run_script(tmp_path).returncode == 1
    for case in startup.CASES:
        write_case(tmp_path, case, record())
    (tmp_path / "startup_dip.dat").unlink()
    assert run_script(tmp_path).returncode == 1
    (tmp_path / "startup_dip.dat").write_text(" time v(vdd)\n0 0\n1e-6 zero\n2e-6 1\n")
    assert run_script(tmp_path).returncode == 1
    with pytest.raises(BenchError):
        startup.from_folder(tmp_path)
