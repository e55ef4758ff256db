import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import demo
from waveform import BenchError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "demo.py"
CASE = ROOT / "tests" / "cases" / "demo_burst"
CHIPS = [1, 0, 0, 1]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_recorded_burst_decodes():
    _, sent, decoded, figures = demo.from_folder(CASE)
    assert list(sent) == CHIPS
    assert list(decoded) == CHIPS
    assert figures["chip_errors"] == 0
    assert figures["first_edge_ns"] == pytest.approx(250, abs=1)
    assert figures["step_mv"] == pytest.approx(102, rel=1e-3)
    assert figures["step_over_noise"] == pytest.approx(51, rel=1e-3)


def test_lost_and_inverted_chips():
    waves = demo.record(CASE)
    time = waves["time"]
    # dout held high over the double low chip
    waves["dout"][(time > 1.5e-6) & (time < 3.6e-6)] = 1.2
    decoded = demo.decode(waves["time"], waves["sent"], waves["dout"], waves["supply"], expected=demo.CHIPS)[3]
    assert list(decoded) == [1, 1, 1, 1]

    waves = demo.record(CASE)
    waves["dout"] = 1.2 - waves["dout"]
    decoded = demo.decode(waves["time"], waves["sent"], waves["dout"], waves["supply"], expected=demo.CHIPS)[3]
    assert list(decoded) == [1 - chip for chip in CHIPS]


def test_script_prints_chips_and_writes_a_small_picture(tmp_path):
    picture = tmp_path / "demo.png"
    done = run_script(CASE, "--plot", picture)
    assert done.returncode == 0, done.stderr
    assert "decoded chips  1 0 0 1" in done.stdout
    assert "first_edge_ns = 250" in done.stdout
    assert "step_over_noise = 51" in done.stdout
    assert 0 < picture.stat().st_size < 100_000


def test_missing_record_fails(tmp_path):
    shutil.copy(CASE / "noise.txt", tmp_path)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_garbled_record_fails(tmp_path):
    lines = (CASE / "demo.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-06", "e-0x", 1)
    (tmp_path / "demo.dat").write_text("\n".join(lines) + "\n")
    shutil.copy(CASE / "noise.txt", tmp_path)
    with pytest.raises(BenchError):
        demo.from_folder(tmp_path)
    assert run_script(tmp_path).returncode != 0


def test_missing_noise_fails(tmp_path):
    shutil.copy(CASE / "demo.dat", tmp_path)
    with pytest.raises(BenchError):
        demo.from_folder(tmp_path)


def test_record_without_a_burst_fails(tmp_path):
    lines = (CASE / "demo.dat").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = "0"
    (tmp_path / "demo.dat").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    shutil.copy(CASE / "noise.txt", tmp_path)
    with pytest.raises(BenchError):
        demo.from_folder(tmp_path)
    assert np.all(demo.record(tmp_path)["sent"] == 0)
