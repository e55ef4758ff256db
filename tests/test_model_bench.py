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


def step_record(low, high, idle=0.1):
    """-50 dBm from 50 to 400 ns, off, then -40 dBm from 750 to 1260 ns, as the rf step deck."""
    time = np.arange(0.0, 2000e-9, 1e-9)
    envelope = np.zeros_like(time)
    envelope[(time >= 60e-9) & (time < 400e-9)] = bench.AMPLITUDE_50DBM
    envelope[(time >= 760e-9) & (time < 1260e-9)] = 1.0
    comparator = np.full_like(time, idle)
    comparator[(time >= 100e-9) & (time < 400e-9)] += low
    comparator[(time >= 800e-9) & (time < 1260e-9)] += high
    return time, envelope, comparator


def test_comparator_steps_come_back_as_minus_40_then_minus_50_dbm():
    assert bench.comparator_steps(*step_record(0.016, 0.163)) == pytest.approx((0.163, 0.016), rel=1e-3)
    assert bench.comparator_steps(*step_record(0.030, 0.100)) == pytest.approx((0.100, 0.030), rel=1e-3)


def test_comparator_steps_fail_on_a_falling_input():
    with pytest.raises(BenchError):
        bench.comparator_steps(*step_record(-0.016, -0.163))


def test_comparator_steps_fail_without_the_minus_50_dbm_step():
    time, envelope, comparator = step_record(0.016, 0.163)
    envelope[envelope < 0.5] = 0.0
    with pytest.raises(BenchError):
        bench.comparator_steps(time, envelope, comparator)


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
