import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "s11.py"

sys.path.insert(0, str(ROOT / "scripts"))
import s11  # noqa: E402


def run(*args, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def figure(output, name="s11_worst_db"):
    values = [line.split("=")[1] for line in output.splitlines()
              if line.split("=")[0].strip() == name]
    assert len(values) == 1, output
    return float(values[0])


# worst point picked from either band edge

def test_worst_at_upper_edge_is_interpolated():
    frequency = np.arange(2.2e9, 2.7e9 + 1, 5e6)
    slope = (10 ** (-9 / 20) - 0.1) / (2.4835e9 - 2.4e9)
    magnitude = 0.1 + slope * (frequency - 2.4e9)
    # 2.4835 GHz is between grid points, so the last in-band point alone reads low
    assert s11.worst_s11_db(frequency, magnitude) == pytest.approx(-9.0, abs=0.01)
    assert 20 * math.log10(magnitude[frequency <= 2.4835e9].max()) < -9.1


@pytest.mark.parametrize("name", ["s11_rising.s2p", "s11_falling.s2p"])
def test_both_slopes_give_the_same_worst(name):
    result = run(str(CASES / name))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(-9.0, abs=0.01)


def test_out_of_band_reflection_is_ignored():
    frequency = np.linspace(2.2e9, 2.7e9, 501)
    magnitude = np.full(frequency.size, 0.05, dtype=complex)
    magnitude[frequency < 2.399e9] = 0.9
    magnitude[frequency > 2.4845e9] = 0.9
    assert s11.worst_s11_db(frequency, magnitude) == pytest.approx(20 * math.log10(0.05))


def test_phase_does_not_change_the_magnitude():
    frequency = np.linspace(2.3e9, 2.6e9, 301)
    value = 0.2 * np.exp(1j * np.linspace(0, 6, frequency.size))
    assert s11.worst_s11_db(frequency, value) == pytest.approx(20 * math.log10(0.2), abs=1e-3)


def test_reads_signoff_folder(tmp_path):
    (tmp_path / "match.s2p").write_bytes((CASES / "s11_rising.s2p").read_bytes())
    result = run(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(-9.0, abs=0.01)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(folder=tmp_path)
    assert result.returncode != 0
    assert "s11_worst_db" not in result.stdout


def test_no_folder_fails():
    result = run()
    assert result.returncode != 0
    assert "s11_worst_db" not in result.stdout


@pytest.mark.parametrize("name", ["s11_garbled.s2p", "s11_short_sweep.s2p"])
def test_garbled_or_short_file_fails(name):
    result = run(str(CASES / name))
    assert result.returncode != 0
    assert "s11_worst_db" not in result.stdout


def test_non_finite_data_fails():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    value = np.full(frequency.size, 0.1, dtype=complex)
    value[10] = np.nan
    with pytest.raises(ValueError):
        s11.worst_s11_db(frequency, value)
