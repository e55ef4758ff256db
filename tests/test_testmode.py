import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import testmode

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "testmode.py"
CASES = ROOT / "tests" / "cases"
PERIOD_PS = 62500


def write_vcd(path, count=None, strobes=254, unknown_sout=False):
    """A run as eprvcd writes it: clock, strobe pulses, then done and the count on sout."""
    codes = {"clk": "!", "done": '"', "sout": "#", "strobe": "$"}
    events = {}

    def at(time, name, value):
        events.setdefault(time, []).append(f"{value}{codes[name]}")

    cycles = 600 + 16 * strobes
    for cycle in range(cycles):
        at(cycle * PERIOD_PS + 1000, "clk", 1)
        at(cycle * PERIOD_PS + 32250, "clk", 0)
    for pulse in range(strobes):
        edge = (100 + 16 * pulse) * PERIOD_PS + 2000
        at(edge, "strobe", 1)
        at(edge + PERIOD_PS, "strobe", 0)
    if count is not None:
        start = (100 + 16 * strobes + 3) * PERIOD_PS + 2000
        at(start, "done", 1)
        bits = format(count, "08b")
        for index, bit in enumerate(bits):
            at(start + index * PERIOD_PS, "sout", "x" if unknown_sout and index == 3 else bit)
        at(start + 8 * PERIOD_PS, "sout", 0)

    lines = ["$date today $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    for time in sorted(events):
        lines.append(f"#{time}")
        lines += events[time]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("count", [0, 1, 128, 0b10110010, 255])
def test_count_read_msb_first(tmp_path, count):
    figures = testmode.measure(write_vcd(tmp_path / "testmode.vcd", count))
    assert figures["bit_errors"] == count
    assert figures["bits_checked"] == 127


def test_bits_checked_from_strobes(tmp_path):
    assert testmode.measure(write_vcd(tmp_path / "testmode.vcd", 0, strobes=238))["bits_checked"] == 119
    assert testmode.measure(write_vcd(tmp_path / "testmode.vcd", 0, strobes=253))["bits_checked"] == 126


def test_no_read_out_has_no_count(tmp_path):
    figures = testmode.measure(write_vcd(tmp_path / "testmode.vcd", None))
    assert math.isnan(figures["bit_errors"])


def test_unknown_sout_has_no_count(tmp_path):
    figures = testmode.measure(write_vcd(tmp_path / "testmode.vcd", 5, unknown_sout=True))
    assert math.isnan(figures["bit_errors"])


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_vcd(tmp_path / "testmode.vcd", 3)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["bit_errors = 3", "bits_checked = 127"]


def test_script_prints_nan_without_read_out(tmp_path):
    write_vcd(tmp_path / "testmode.vcd", None)
    done = run_script(tmp_path)
    assert "bit_errors = nan" in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "bit_errors" not in done.stdout


def test_garbled_file_fails(tmp_path):
    path = write_vcd(tmp_path / "testmode.vcd", 0)
    path.write_text(path.read_text().replace("#", "#q", 40))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "bit_errors" not in done.stdout


def test_file_without_strobe_fails(tmp_path):
    path = write_vcd(tmp_path / "testmode.vcd", 0)
    path.write_text(path.read_text().replace(" strobe ", " other "))
    done = run_script(tmp_path)
    assert done.returncode != 0


@pytest.mark.parametrize("chain, errors", [("d_buffer", 0), ("d_inverter", 127)])
def test_cosim_library_in_ngspice(tmp_path, chain, errors):
    library = ROOT / "build" / "rtl" / "controller.so"
    assert library.is_file(), "make controller first"
    deck = (CASES / "testmode_loop.cir").read_text().replace("$ROOT", str(ROOT))
    if chain == "d_inverter":
        deck = deck.replace("d_buffer rise_delay=300n fall_delay=350n", "d_inverter rise_delay=300n fall_delay=350n")
    (tmp_path / "loop.cir").write_text(deck)
    subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "loop.cir"], cwd=tmp_path,
                   capture_output=True, check=True)
    figures = testmode.measure(tmp_path / "testmode.vcd")
    assert figures == {"bit_errors": errors, "bits_checked": 127}
