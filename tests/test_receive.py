import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import receive
from waveform import BenchError

PATTERN = [1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1]
START = 1e-6
STEP = 1e-9


def record(rise_delay=200e-9, fall_delay=200e-9, pattern=PATTERN, widen=None):
    time = np.arange(0, 16e-6, STEP)
    envelope = np.zeros_like(time)
    dout = np.zeros_like(time)
    differential = np.zeros_like(time)
    runs, index = [], 0
    while index < len(pattern):
        if pattern[index]:
            end = index
            while end < len(pattern) and pattern[end]:
                end += 1
            runs.append((index, end))
            index = end
        else:
            index += 1
    for number, (first, last) in enumerate(runs):
        on, off = START + first * 1e-6, START + last * 1e-6
        envelope[(time >= on) & (time < off)] = 1.0
        differential[(time >= on) & (time < off)] = 0.2
        extra = widen[number] if widen else 0.0
        dout[(time >= on + rise_delay) & (time < off + fall_delay + extra)] = 1.2
    supply = np.full_like(time, 1.2)
    current = np.full_like(time, 10e-6)
    return time, envelope, dout, differential, supply, current


def test_known_answer():
    figures = receive.measure(*record(200e-9, 300e-9), 2e-3)
    assert figures["chip_errors"] == 0
    assert figures["first_edge_ns"] == pytest.approx(200, abs=2)
    assert figures["pwd_pct"] == pytest.approx(10, abs=0.3)
    assert figures["power_uw"] == pytest.approx(12, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["step_over_noise"] == pytest.approx(100, rel=1e-3)


def test_inverted_output_fails_every_chip():
    time, envelope, dout, *rest = record()
    figures = receive.measure(time, envelope, 1.2 - dout, *rest, 2e-3)
    assert figures["chip_errors"] >= 6
    assert np.isnan(figures["pwd_pct"])


def test_lost_chip_is_counted():
    time, envelope, dout, *rest = record()
    # fill the single low chip after the first high one
    dout[(time >= START + 1.2e-6) & (time < START + 2.2e-6)] = 1.2
    figures = receive.measure(time, envelope, dout, *rest, 2e-3)
    assert figures["chip_errors"] == 1


def test_worst_pulse_in_either_order():
    forward = receive.measure(*record(widen=[50e-9, 0, 150e-9, 0, 0]), 2e-3)
    backward = receive.measure(*record(widen=[150e-9, 0, 50e-9, 0, 0]), 2e-3)
    assert forward["pwd_pct"] == pytest.approx(15, abs=0.3)
    assert backward["pwd_pct"] == pytest.approx(15, abs=0.3)


def test_no_output_edge():
    time, envelope, dout, *rest = record()
    figures = receive.measure(time, envelope, np.zeros_like(dout), *rest, 2e-3)
    assert np.isnan(figures["first_edge_ns"])
    assert figures["chip_errors"] == sum(PATTERN)


def write_folder(folder, table_text, noise_text="onoise_total = 2.0e-03\n"):
    (folder / "receive.dat").write_text(table_text)
    (folder / "noise.txt").write_text(noise_text)


def run_script(folder):
    script = Path(__file__).resolve().parent.parent / "scripts" / "receive.py"
    return subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_reads_a_folder(tmp_path):
    time, envelope, dout, differential, supply, current = record()
    lines = [" time v(env) v(dout) v(xrx.xcore.op2) v(xrx.xcore.on2) v(vdd) idd"]
    for row in zip(time[::5], envelope[::5], dout[::5], differential[::5], np.zeros_like(time)[::5], supply[::5], current[::5]):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    write_folder(tmp_path, "\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "chip_errors = 0" in done.stdout
    assert "step_over_noise = 100" in done.stdout


def test_missing_input_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_input_fails(tmp_path):
    write_folder(tmp_path, " time v(env)\n0 1\n1e-9 x\n2e-9 1\n")
    assert run_script(tmp_path).returncode != 0
    with pytest.raises(BenchError):
        receive.from_folder(tmp_path)


def test_missing_noise_fails(tmp_path):
    write_folder(tmp_path, " time v(env)\n0 0\n1 0\n2 0\n", noise_text="onoise_total = nan\n")
    with pytest.raises(BenchError):
        receive.from_folder(tmp_path)


def test_short_record_fails():
    # the record stops 0.5 us after the last fall, inside the latency limit and half a chip
    time, *rest = record()
    keep = time <= START + len(PATTERN) * 1e-6 + 0.5e-6
    with pytest.raises(BenchError, match="record ends"):
        receive.measure(time[keep], *[values[keep] for values in rest], 2e-3)


def test_record_just_long_enough_passes():
    time, *rest = record()
    keep = time <= START + len(PATTERN) * 1e-6 + 0.92e-6
    figures = receive.measure(time[keep], *[values[keep] for values in rest], 2e-3)
    assert figures["chip_errors"] == 0


@pytest.mark.parametrize("pattern", [PATTERN[:10], PATTERN + [0, 1]])
def test_burst_of_another_length_fails(pattern):
    with pytest.raises(BenchError, match="not 12"):
        receive.measure(*record(pattern=pattern), 2e-3)
