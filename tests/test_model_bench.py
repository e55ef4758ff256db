import sys
from pathlib import Path

import numpy as np
import pytest

from waveform import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402


def runs_of_ones(chips):
    return sum(1 for index, chip in enumerate(chips) if chip and (index == 0 or not chips[index - 1]))


def test_prbs7_starts_with_the_all_ones_seed_and_repeats_after_127_bits():
    chips = bench.prbs7_chips(254)
    assert len(chips) == 508
    assert chips[:14] == [1, 0] * 7
    assert chips[:254] == chips[254:]
    once = bench.prbs7_chips(127)
    assert sum(once[0::2]) == 64
    assert runs_of_ones(once) == 96


def trace_of(chips, start_ns, wrong=()):
    """A noiseless 10 ns trace whose dout follows the chips 200 ns late, with some chips inverted."""
    time = np.arange(0.0, start_ns + (len(chips) + 2) * bench.CHIP_NS, 10.0)
    dout = np.zeros_like(time)
    for index, chip in enumerate(chips):
        level = chip ^ (index in wrong)
        begin = start_ns + index * bench.CHIP_NS + 200.0
        dout[(time >= begin) & (time < begin + bench.CHIP_NS)] = level
    return {"time": time, "dout": dout}


@pytest.mark.parametrize("wrong, errors", [((), 0), ((0,), 1), ((2, 3), 1), ((3, 4), 2), ((1, 8, 9), 2), ((1, 9, 10), 3)])
def test_decode_counts_a_bit_once_whichever_chip_is_wrong(wrong, errors):
    chips = bench.prbs7_chips(8)
    assert bench.decode_errors(trace_of(chips, 500.0, wrong), chips, 500.0) == errors


def test_decode_fails_on_a_short_trace():
    chips = bench.prbs7_chips(8)
    trace = trace_of(chips, 500.0)
    cut = trace["time"] < 500.0 + 10 * bench.CHIP_NS
    with pytest.raises(BenchError):
        bench.decode_errors({name: values[cut] for name, values in trace.items()}, chips, 500.0)


def write_compare(folder, power_dbm, step, idle=0.002):
    """A compare deck record: rf from 50 to 60 ns, the comparator input settling to idle + step."""
    time = np.arange(0.0, 0.55e-6, 1e-9)
    envelope = np.interp(time, [0, 50e-9, 60e-9, 0.55e-6], [0, 0, 1, 1])
    rise = step * (1 - np.exp(-np.clip(time - 55e-9, 0, None) / 40e-9))
    lines = ["time v(env) v(xcore.op2) v(xcore.on2)"]
    lines += [f"{t:.6e} {e:.6e} {0.6 + idle + r / 2:.9e} {0.6 - r / 2:.9e}" for t, e, r in zip(time, envelope, rise)]
    (folder / f"compare_{-power_dbm}dbm.dat").write_text("\n".join(lines) + "\n")


def test_transistor_step_reads_the_deck_of_its_power(tmp_path):
    write_compare(tmp_path, -40, 0.163)
    write_compare(tmp_path, -35, 0.470)
    assert bench.transistor_step(tmp_path, -40) == pytest.approx(0.163, rel=1e-3)
    assert bench.transistor_step(tmp_path, -35) == pytest.approx(0.470, rel=1e-3)
    with pytest.raises(BenchError):
        bench.transistor_step(tmp_path, -45)


def test_transistor_step_fails_on_a_falling_input(tmp_path):
    write_compare(tmp_path, -40, -0.163)
    with pytest.raises(BenchError):
        bench.transistor_step(tmp_path, -40)


def test_band_rms_of_white_noise():
    # 2 uV/rtHz one-sided, sampled every 10 ns: sigma = 2e-6 sqrt(50 MHz)
    time = np.arange(200000) * 10e-9
    values = np.random.default_rng(5).normal(0.0, 2e-6 * np.sqrt(50e6), time.shape)
    assert bench.band_rms(time, values, 10e3, 2e6) == pytest.approx(2e-6 * np.sqrt(1.99e6), rel=0.02)
    assert bench.band_rms(time, values, 10e3, 500e3) == pytest.approx(2e-6 * np.sqrt(0.49e6), rel=0.03)


def test_band_rms_keeps_a_tone_in_or_out_of_its_band():
    time = np.arange(20000) * 10e-9
    tone = 0.01 * np.sin(2 * np.pi * 300e3 * time)
    assert bench.band_rms(time, tone, 10e3, 2e6) == pytest.approx(0.01 / np.sqrt(2), rel=0.01)
    assert bench.band_rms(time, tone, 1e6, 2e6) < 1e-4


def test_band_rms_fails_on_an_uneven_or_short_record():
    time = np.arange(20000) * 10e-9
    values = np.sin(2 * np.pi * 300e3 * time)
    with pytest.raises(BenchError):
        bench.band_rms(np.concatenate((time[:100], time[101:])), np.concatenate((values[:100], values[101:])),
                       10e3, 2e6)
    with pytest.raises(BenchError):
        bench.band_rms(time[:500], values[:500], 10e3, 2e6)
    with pytest.raises(BenchError):
        bench.band_rms(time, values, 10e3, 80e6)


def test_burst_events_put_the_chips_on_rf_or_on_inject():
    rf = bench.burst_events([1, 0], -40, 100.0).splitlines()
    test = bench.burst_events([1, 0], -40, 100.0, test_mode=True).splitlines()
    assert rf[:3] == ["100.000 -40 1 0 0", "1100.000 -40 0 0 0", "2100.000 -40 0 0 0"]
    assert test[:3] == ["100.000 -40 0 1 1", "1100.000 -40 0 1 0", "2100.000 -40 0 1 0"]
    assert rf[-1] == test[-1] == "end 7100.000"


def test_read_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("# generated\ntrip_rising_v 0.0446\n\nmatch_gain 4.18\n# check x 1\n")
    assert bench.read_parameters(path) == {"trip_rising_v": 0.0446, "match_gain": 4.18}


@pytest.mark.parametrize("text", ["trip_rising_v\n", "trip_rising_v 0.04 V\n", "trip_rising_v forty\n"])
def test_read_parameters_fails_on_a_garbled_line(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench.read_parameters(path)
