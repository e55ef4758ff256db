import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from waveform import BenchError, read_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "runs" / "longburst.py"
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.32
CHIP = 1e-6
STEP = 0.100
PERIOD_PS = 62500

sys.path.insert(0, str(ROOT / "runs"))
import longburst  # noqa: E402


def prbs7_chips():
    """Chips of 127 prbs-7 bits (x^7 + x^6 + 1, seed all ones), a one as high then low."""
    state = 0x7F
    chips = []
    for _ in range(127):
        bit = state >> 6 & 1
        chips += [1, 0] if bit else [0, 1]
        state = (state << 1 & 0x7F) | ((state >> 6 ^ state >> 5) & 1)
    return chips


def burst_record(dip_run=40, dip=0.045, trip_rise=0.037, trip_fall=0.031, idle=-0.0025):
    """A 254-chip burst from 33 us at a 10 ns step: the high chips sit at idle plus STEP,
    less dip in the run dip_run, and the probe triangle crosses its trips once each way."""
    time = np.arange(0, 300e-6, 10e-9)
    inject = np.zeros(time.shape)
    start = 33e-6
    for index, chip in enumerate(prbs7_chips()):
        if chip:
            inject[(time >= start + index * CHIP) & (time < start + (index + 1) * CHIP)] = SUPPLY
    differential = idle + STEP * (inject > 0)

    # droop inside each run, and the deep run
    rises = np.nonzero(np.diff(inject) > 0)[0] + 1
    falls = np.nonzero(np.diff(inject) < 0)[0] + 1
    for number, (rise, fall) in enumerate(zip(rises, falls)):
        differential[rise:fall] -= np.linspace(0, 0.005, fall - rise)
        if number == dip_run:
            differential[rise:fall] -= dip

    drive = np.interp(time, [0, 10e-6, 150e-6, 290e-6, 300e-6], [-0.030, -0.030, 0.110, -0.030, -0.030])
    peak = np.argmax(drive)
    output = np.zeros(time.shape)
    output[:peak][drive[:peak] > trip_rise] = SUPPLY
    output[peak:][drive[peak:] > trip_fall] = SUPPLY
    return time, inject, differential, drive, output


def write_record(path, record):
    time, inject, differential, drive, output = record
    header = " time v(inject) v(xrx.xcore.op1) v(xrx.xcore.on1) v(xrx.xcore.op2) v(xrx.xcore.on2) v(dout) v(diff) v(dout_probe)"
    columns = [time, inject, np.full(time.shape, 1.03), np.full(time.shape, 1.03), 1.02 + differential,
               np.full(time.shape, 1.02), inject, drive, output]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=header, comments="")
    return path


def write_vcd(path, count):
    """Clock, 254 strobes, then done and the count msb first on sout, as eprvcd writes them."""
    codes = {"clk": "!", "done": '"', "sout": "#", "strobe": "$"}
    events = {}
    for cycle in range(600 + 16 * 254):
        events.setdefault(cycle * PERIOD_PS + 1000, []).append("1!")
        events.setdefault(cycle * PERIOD_PS + 32250, []).append("0!")
    for pulse in range(254):
        edge = (100 + 16 * pulse) * PERIOD_PS + 2000
        events.setdefault(edge, []).append("1$")
        events.setdefault(edge + PERIOD_PS, []).append("0$")
    start = (100 + 16 * 254 + 3) * PERIOD_PS + 2000
    events.setdefault(start, []).append('1"')
    for index, bit in enumerate(format(count, "08b")):
        events.setdefault(start + index * PERIOD_PS, []).append(f"{bit}#")
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    for time in sorted(events):
        lines += [f"#{time}", *events[time]]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, count=0, log="Note: Dynamic gmin stepping completed", **burst):
    folder.mkdir(parents=True, exist_ok=True)
    write_record(folder / "longburst.dat", burst_record(**burst))
    write_vcd(folder / "testmode.vcd", count)
    (folder / "run.log").write_text(f"Note: Starting dynamic gmin stepping\n{log}\nNo. of Data Rows : 30001\n")
    return folder


def run_script(*arguments, folder=None):
    environment = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, env=environment)


def printed(text):
    return {name.strip(): float(value) for name, _, value in (line.partition("=") for line in text.splitlines()) if _}


def test_typed_case_known_answer():
    figures = longburst.measure(read_table(CASES / "longburst_three_runs.dat"), runs=3)
    assert figures["idle_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["lowest_high_mv"] == pytest.approx(60.5, abs=1e-6)
    assert figures["lowest_high_us"] == pytest.approx(5.99, abs=1e-6)
    assert figures["high_runs"] == 3
    assert figures["burst_mean_shift_mv"] == pytest.approx(529.5 / 9 - 2.0, abs=1e-6)
    assert figures["rising_trip_mv"] == pytest.approx(45.0, abs=1e-6)
    assert figures["falling_trip_mv"] == pytest.approx(39.0, abs=1e-6)
    assert figures["margin_mv"] == pytest.approx(15.5, abs=1e-6)


def test_typed_case_is_not_a_whole_burst():
    with pytest.raises(BenchError, match="96 runs"):
        longburst.measure(read_table(CASES / "longburst_three_runs.dat"))


@pytest.mark.parametrize("dip_run", [0, 47, 95])
def test_lowest_run_found_anywhere(dip_run):
    time, inject, differential, _, _ = burst_record(dip_run=dip_run)
    idle, lowest, moment, runs = longburst.lowest_high(time, inject, differential, SUPPLY)
    assert runs == 96
    assert idle == pytest.approx(-2.5e-3, abs=1e-9)
    assert lowest == pytest.approx(-2.5e-3 + STEP - 0.005 - 0.045, abs=1e-4)
    rises = time[np.nonzero(np.diff(inject) > 0)[0] + 1]
    assert rises[dip_run] < moment < rises[dip_run] + 2 * CHIP


def test_settling_time_is_left_out():
    time, inject, differential, _, _ = burst_record(dip=0)
    rise = np.nonzero(np.diff(inject) > 0)[0][10] + 1
    differential[rise:rise + 40] = -0.2
    _, lowest, _, _ = longburst.lowest_high(time, inject, differential, SUPPLY)
    assert lowest == pytest.approx(-2.5e-3 + STEP - 0.005, abs=1e-4)


def test_trips_keep_their_edges():
    time, _, _, drive, output = burst_record(trip_rise=0.052, trip_fall=0.020)
    rising, falling = longburst.static_trips(time, drive, output, SUPPLY)
    assert rising == pytest.approx(0.052, abs=1e-4)
    assert falling == pytest.approx(0.020, abs=1e-4)


def test_chattering_probe_fails():
    time, _, _, drive, output = burst_record()
    output[(time > 200e-6) & (time < 201e-6)] = 0
    with pytest.raises(BenchError, match="rose 2"):
        longburst.static_trips(time, drive, output, SUPPLY)


def test_probe_that_starts_high_fails():
    time, _, _, drive, output = burst_record()
    output[:100] = SUPPLY
    with pytest.raises(BenchError, match="starts high"):
        longburst.static_trips(time, drive, output, SUPPLY)


def test_probe_that_never_trips_fails():
    time, _, _, drive, _ = burst_record()
    with pytest.raises(BenchError, match="rose 0"):
        longburst.static_trips(time, drive, np.zeros(time.shape), SUPPLY)


def test_script_prints_figures(tmp_path):
    done = run_script(folder=write_run(tmp_path, count=0))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["lowest_high_mv"] == pytest.approx(47.5, abs=0.1)
    assert figures["rising_trip_mv"] == pytest.approx(37.0, abs=0.1)
    assert figures["falling_trip_mv"] == pytest.approx(31.0, abs=0.1)
    assert figures["margin_mv"] == pytest.approx(10.5, abs=0.2)
    assert figures["high_runs"] == 96
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 127


def test_script_passes_errors_through(tmp_path):
    done = run_script(folder=write_run(tmp_path, count=3))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["bit_errors"] == 3


@pytest.mark.parametrize("missing", ["longburst.dat", "testmode.vcd", "run.log"])
def test_missing_file_fails(tmp_path, missing):
    (write_run(tmp_path) / missing).unlink()
    done = run_script(folder=tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "margin_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "longburst.dat").write_text((CASES / "longburst_garbled.dat").read_text())
    done = run_script(folder=tmp_path)
    assert done.returncode != 0
    assert "margin_mv" not in done.stdout


def test_garbled_case_fails_to_read():
    with pytest.raises(BenchError):
        read_table(CASES / "longburst_garbled.dat")


def test_transient_operating_point_fails(tmp_path):
    write_run(tmp_path, log="Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully")
    done = run_script(folder=tmp_path)
    assert done.returncode != 0
    assert "did not start at rest" in done.stderr
    assert "margin_mv" not in done.stdout


def test_cut_record_fails(tmp_path):
    path = write_record(tmp_path / "longburst.dat", burst_record())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:20000]) + "\n")
    write_vcd(tmp_path / "testmode.vcd", 0)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    done = run_script(folder=tmp_path)
    assert done.returncode != 0
    assert "runs of high chips" in done.stderr


def test_count_never_read_out_fails(tmp_path):
    write_run(tmp_path)
    vcd = tmp_path / "testmode.vcd"
    vcd.write_text(vcd.read_text().replace('1"', '0"'))
    done = run_script(folder=tmp_path)
    assert done.returncode != 0
    assert "error count" in done.stderr


def test_no_run_folder_fails():
    done = run_script()
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("order", [(0.040, 0.050), (0.050, 0.040)])
def test_margin_takes_the_worst_high_in_either_order(order):
    figures = longburst.margin([1e3 * level for level in order], [30.0, 34.0])
    assert figures["worst_lowest_high_mv"] == pytest.approx(40.0)
    assert figures["rising_trip_mean_mv"] == pytest.approx(32.0)
    assert figures["rising_trip_sigma_mv"] == pytest.approx(2 * np.sqrt(2))
    assert figures["margin_3sigma_mv"] == pytest.approx(40.0 - 32.0 - 6 * np.sqrt(2))


def test_margin_needs_two_samples():
    with pytest.raises(BenchError):
        longburst.margin([50.0], [30.0])


def test_summary_over_samples(tmp_path):
    bench = tmp_path / "spec" / "longburst"
    write_run(bench / "ff_hot_sample_2", trip_rise=0.041, dip=0.030)
    write_run(bench / "ff_hot_sample_1", trip_rise=0.035, dip=0.050)
    write_run(bench / "ff_hot_sample_10", trip_rise=0.038, dip=0.040)
    done = run_script("summary", bench)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines[1:4]] == ["ff_hot_sample_1", "ff_hot_sample_2", "ff_hot_sample_10"]
    figures = printed(done.stdout)
    assert figures["samples"] == 3
    assert figures["worst_lowest_high_mv"] == pytest.approx(42.5, abs=0.1)
    assert figures["rising_trip_mean_mv"] == pytest.approx(38.0, abs=0.1)
    assert figures["rising_trip_sigma_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["margin_3sigma_mv"] == pytest.approx(42.5 - 38.0 - 9.0, abs=0.3)
    assert figures["bit_errors_total"] == 0


def test_summary_leaves_out_and_names_the_failed_sample(tmp_path):
    bench = tmp_path / "spec" / "longburst"
    write_run(bench / "ff_hot_sample_1", trip_rise=0.035, dip=0.030)
    write_run(bench / "ff_hot_sample_2", trip_rise=0.039, dip=0.040)
    write_run(bench / "ff_hot_sample_3", dip=0.090, log="Note: Transient op started")
    (write_run(bench / "ff_hot_sample_4") / "longburst.dat").unlink()
    done = run_script("summary", bench)
    assert done.returncode != 0
    assert "ff_hot_sample_3: the operating point failed" in done.stderr
    assert "ff_hot_sample_4:" in done.stderr
    assert "2 of 4 samples failed" in done.stderr
    figures = printed(done.stdout)
    assert figures["samples"] == 2
    assert figures["worst_lowest_high_mv"] == pytest.approx(52.5, abs=0.1)
    assert figures["rising_trip_mean_mv"] == pytest.approx(37.0, abs=0.1)


def test_summary_of_one_corner(tmp_path):
    bench = tmp_path / "spec" / "longburst"
    write_run(bench / "tt_sample_1", trip_rise=0.036)
    write_run(bench / "tt_sample_2", trip_rise=0.040)
    write_run(bench / "ss_cold_sample_1", trip_rise=0.050)
    mixed = run_script("summary", bench)
    assert mixed.returncode != 0
    assert "mixes corners" in mixed.stderr
    done = run_script("summary", bench, "tt")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["rising_trip_mean_mv"] == pytest.approx(38.0, abs=0.1)
    assert run_script("summary", bench, "ff_hot").returncode != 0


def test_summary_of_empty_folder_fails(tmp_path):
    done = run_script("summary", tmp_path)
    assert done.returncode != 0
    assert "no sample folders" in done.stderr
