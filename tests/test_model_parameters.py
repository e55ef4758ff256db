import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import parameters  # noqa: E402
from waveform import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt"
SUPPLY = 1.2


# restore constant

@pytest.mark.parametrize("constant", [0.033, -0.033, 0.1, -0.012])
def test_restore_constant_recovers_the_law(constant):
    swing = 0.1046
    mean = constant * parameters.log_cosh(swing / (2 * constant))
    assert parameters.restore_constant(mean, swing) == pytest.approx(constant, rel=1e-6)


def test_restore_constant_of_the_long_burst():
    # 29.5 mV on a 104.6 mV step: 0.0355 ln cosh(1.473) = 0.0355 x 0.8286 = 29.4 mV
    assert parameters.restore_constant(0.0295, 0.1046) == pytest.approx(0.0355, abs=3e-4)
    assert parameters.restore_constant(0.0295 / 2, 0.1046) > 0.06
    assert parameters.restore_constant(0.0295 * 1.5, 0.1046) < 0.022


def test_restore_constant_of_a_small_swing():
    # mean = swing^2 / (8 Va) while the swing is well below Va
    assert parameters.restore_constant(1e-4, 0.004) == pytest.approx(0.004 ** 2 / 8e-4, rel=0.01)


@pytest.mark.parametrize("mean, swing", [(0.0, 0.1), (0.05, 0.1), (-0.06, 0.1), (0.01, 0.0), (0.01, -0.1)])
def test_restore_constant_without_a_solution_fails(mean, swing):
    with pytest.raises(BenchError):
        parameters.restore_constant(mean, swing)


def square_record(mean, swing, idle=0.002, periods=30, high_first=True):
    time = np.arange(0, parameters.SQUARE_START + periods * parameters.SQUARE_PERIOD, 5e-9)
    phase = ((time - parameters.SQUARE_START) % parameters.SQUARE_PERIOD) < parameters.SQUARE_PERIOD / 2
    high = phase if high_first else ~phase
    values = idle + mean + np.where(high, swing / 2, -swing / 2)
    values[time < parameters.SQUARE_START] = idle
    return time, values


def test_square_response():
    mean, swing = parameters.square_response(*square_record(0.030, 0.105))
    assert mean == pytest.approx(0.030, abs=5e-4)
    assert swing == pytest.approx(0.105, abs=1e-3)


def test_square_wave_in_the_wrong_phase_has_no_constant():
    mean, swing = parameters.square_response(*square_record(0.030, 0.105, high_first=False))
    assert swing == pytest.approx(-0.105, abs=1e-3)
    with pytest.raises(BenchError):
        parameters.restore_constant(mean, swing)


def test_short_square_wave_fails():
    with pytest.raises(BenchError):
        parameters.square_response(*square_record(0.030, 0.105, periods=parameters.SQUARE_PERIODS_READ))


# rf steps and comparator delays

def rf_record(step_40=0.011, step_50=0.0011, gain=15.0, delay_up=80e-9, delay_down=150e-9,
              trip_up=0.045, trip_down=0.037, pole=45e-9):
    """The deck's envelope, an exponential detector fall and a comparator that switches a delay
    after its input passes each trip."""
    time = np.arange(0, 1.3e-6, 0.5e-9)
    envelope = np.interp(time, [0, 50e-9, 60e-9, 0.55e-6, 0.56e-6, 0.95e-6, 0.96e-6, 1.3e-6],
                         [0, 0, 1, 1, 0, 0, 0.3162278, 0.3162278])
    target = np.where(envelope > 0.5, step_40, np.where(envelope > 0.3, step_50, 0.0))
    level = np.zeros_like(time)
    for index in range(1, len(time)):
        share = 1 - math.exp(-(time[index] - time[index - 1]) / pole)
        level[index] = level[index - 1] + share * (target[index] - level[index - 1])
    detector = 0.004 - level
    comparator = -0.001 + gain * level
    above_up = crossing(time, gain * level, trip_up, True)
    above_down = crossing(time, gain * level, trip_down, False)
    dout = np.where((time > above_up + delay_up) & (time < above_down + delay_down), SUPPLY, 0.0)
    return time, envelope, detector, comparator, dout, np.full(time.shape, SUPPLY)


def crossing(time, values, level, rising):
    index = np.nonzero((values[1:] > level) != (values[:-1] > level))[0]
    index = [i for i in index if (values[i + 1] > values[i]) == rising]
    return time[index[0]] if index else math.inf


def test_detector_steps():
    time, envelope, detector, _, _, _ = rf_record()
    step_40, step_50 = parameters.detector_steps(time, envelope, detector)
    assert step_40 == pytest.approx(0.011, rel=5e-3)
    assert step_50 == pytest.approx(0.0011, rel=5e-3)


def test_rf_raising_outp_fails():
    time, envelope, detector, _, _, _ = rf_record()
    with pytest.raises(BenchError):
        parameters.detector_steps(time, envelope, 0.008 - detector)


def test_rf_held_too_short_fails():
    time, envelope, detector, _, _, _ = rf_record()
    short = time < 1.1e-6
    with pytest.raises(BenchError):
        parameters.detector_steps(time[short], envelope[short], detector[short])


# gate amplitude and detector law

def uneven_time(stop, seed=3):
    """Steps of 15 to 35 ps, as ngspice takes them under the carrier."""
    steps = np.random.default_rng(seed).uniform(15e-12, 35e-12, int(stop / 15e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def gate_record(amplitude_40=0.0132, amplitude_50=0.0132 * 0.3162278, bias=0.35):
    """The detector deck's envelope, -50 dBm from 60 ns then -40 dBm from 410 ns, on a carrier with a bias."""
    time = uneven_time(0.9e-6)
    envelope = np.interp(time, [0, 50e-9, 60e-9, 0.4e-6, 0.41e-6, 0.9e-6], [0, 0, 0.3162278, 0.3162278, 1, 1])
    amplitude = np.where(envelope > 0.5, amplitude_40, amplitude_50) * (envelope > 0.3)
    gate = bias + amplitude * np.sin(2 * math.pi * parameters.CARRIER_HZ * time + 0.4)
    return time, envelope, gate


def test_carrier_amplitude_on_uneven_steps():
    time = uneven_time(100e-9)
    values = 0.35 + 0.004 * np.cos(2 * math.pi * parameters.CARRIER_HZ * time + 1.0)
    values += 0.0004 * np.cos(4 * math.pi * parameters.CARRIER_HZ * time)
    assert parameters.carrier_amplitude(time, values, 90e-9) == pytest.approx(0.004, rel=1e-4)


def test_carrier_amplitude_fails_outside_or_on_a_coarse_record():
    time = uneven_time(100e-9)
    values = 0.004 * np.sin(2 * math.pi * parameters.CARRIER_HZ * time)
    with pytest.raises(BenchError):
        parameters.carrier_amplitude(time, values, 10e-9)
    with pytest.raises(BenchError):
        parameters.carrier_amplitude(time[::4], values[::4], 90e-9)


def test_gate_amplitudes():
    gate_40, gate_50 = parameters.gate_amplitudes(*gate_record())
    assert gate_40 == pytest.approx(0.0132, rel=1e-4)
    assert gate_50 == pytest.approx(0.0132 * 0.3162278, rel=1e-4)


def test_square_law_through_two_powers():
    coefficient, exponent = parameters.detector_law(0.011, 0.0011, 0.0132, 0.0132 / math.sqrt(10))
    assert exponent == pytest.approx(2.0, rel=1e-9)
    assert coefficient == pytest.approx(0.011 / 0.0132 ** 2, rel=1e-9)
    coefficient, exponent = parameters.detector_law(0.011, 0.0011, 0.0132, 0.0132 / 10)
    assert exponent == pytest.approx(1.0, rel=1e-9)
    assert coefficient == pytest.approx(0.011 / 0.0132, rel=1e-9)


@pytest.mark.parametrize("figures", [(0.0011, 0.011, 0.0132, 0.0042), (0.011, 0.0011, 0.0042, 0.0132),
                                     (0.011, 0.0, 0.0132, 0.0042), (0.011, 0.0011, -0.0132, 0.0042)])
def test_detector_law_without_a_rising_law_fails(figures):
    with pytest.raises(BenchError):
        parameters.detector_law(*figures)


def test_port_amplitude():
    # -40 dBm into 50 ohm is 3.162 mV peak, half the deck's 6.325 mV open circuit
    assert parameters.port_amplitude(-40) == pytest.approx(3.1623e-3, rel=1e-4)
    assert parameters.port_amplitude(-50) == pytest.approx(1e-3, rel=1e-4)


# stage limits

def limit_record(first_limit=0.32, second_limit=0.45, idle=0.003):
    """A ramp into two stages of gain 4 that clip at their limits, as the limit deck drives them."""
    time = np.arange(0, 2.5e-6, 2e-9)
    envelope = np.interp(time, [0, 0.5e-6, 2.5e-6], [0, 0, 32])
    detector = 0.011 * envelope
    first = np.minimum(4 * detector, first_limit)
    second = np.minimum(4 * first, second_limit)
    return time, envelope, [idle + first, -idle + second]


def test_stage_limits():
    assert parameters.stage_limits(*limit_record()) == pytest.approx([0.32, 0.45], abs=1e-6)
    assert parameters.stage_limits(*limit_record(0.2, 0.6)) == pytest.approx([0.2, 0.6], abs=1e-6)


def test_falling_stage_output_fails():
    time, envelope, (first, second) = limit_record()
    with pytest.raises(BenchError):
        parameters.stage_limits(time, envelope, [first, -second])


def test_stage_without_a_limit_on_the_ramp_fails():
    with pytest.raises(BenchError):
        parameters.stage_limits(*limit_record(first_limit=10.0, second_limit=10.0))


@pytest.mark.parametrize("rising, falling", [(80e-9, 150e-9), (150e-9, 80e-9)])
def test_comparator_delays_keep_their_edges(rising, falling):
    time, envelope, _, comparator, dout, supply = rf_record(delay_up=rising, delay_down=falling)
    delays = parameters.comparator_delays(time, envelope, comparator, dout, supply, 0.045, 0.037)
    assert delays[0] == pytest.approx(rising, abs=1.5e-9)
    assert delays[1] == pytest.approx(falling, abs=1.5e-9)


def test_dout_switching_before_the_trip_fails():
    time, envelope, _, comparator, dout, supply = rf_record(trip_up=0.002, delay_up=5e-9)
    with pytest.raises(BenchError):
        parameters.comparator_delays(time, envelope, comparator, dout, supply, 0.045, 0.037)


# static trips

def trip_record(rising=0.045, falling=0.037, idle=-0.002, rises=1):
    time = np.arange(0, 250e-6, 50e-9)
    ramp = np.interp(time, [0, 2e-6, 122e-6, 242e-6], [0, 0, 0.1, -0.02])
    comparator = idle + ramp
    high = np.zeros(time.shape, dtype=bool)
    state = False
    for index, value in enumerate(ramp):
        state = value > rising if not state else value > falling
        high[index] = state
    if rises == 2:
        high[(time > 60e-6) & (time < 61e-6)] = False
    return time, comparator, np.where(high, SUPPLY, 0.0), np.full(time.shape, SUPPLY)


def test_static_trips():
    idle, rising, falling, rising_slope, falling_slope = parameters.static_trips(*trip_record())
    assert idle == pytest.approx(-0.002, abs=1e-6)
    assert rising == pytest.approx(0.045, abs=1e-4)
    assert falling == pytest.approx(0.037, abs=1e-4)
    assert rising_slope == pytest.approx(0.1 / 120e-6, rel=1e-3)
    assert falling_slope == pytest.approx(-0.12 / 120e-6, rel=1e-3)


def test_static_trips_read_each_edge():
    _, rising, falling, _, _ = parameters.static_trips(*trip_record(rising=0.060, falling=0.020))
    assert rising == pytest.approx(0.060, abs=1e-4)
    assert falling == pytest.approx(0.020, abs=1e-4)


def test_two_rises_fail():
    with pytest.raises(BenchError):
        parameters.static_trips(*trip_record(rises=2))


def test_dout_high_at_idle_fails():
    time, comparator, dout, supply = trip_record()
    dout[time < 1e-6] = SUPPLY
    with pytest.raises(BenchError):
        parameters.static_trips(time, comparator, dout, supply)


# small signal

def band_pass(frequency, gain, highpass, lowpass):
    s = 1j * frequency
    return np.abs(gain * (s / highpass) / (1 + s / highpass) / (1 + s / lowpass))


def sweep():
    return np.logspace(2, 9, 281)


def test_stage_gain_and_corners():
    frequency = sweep()
    detector = 56e3 / np.abs(1 + 1j * frequency / 3.5e6)
    first = detector * band_pass(frequency, 4.0, 4e3, 5e6)
    gain, highpass, lowpass = parameters.stage(frequency, first, detector)
    assert gain == pytest.approx(4.0 * 0.999, rel=2e-3)
    assert highpass == pytest.approx(4e3, rel=0.01)
    assert lowpass == pytest.approx(5e6, rel=0.01)


def test_detector_node():
    frequency = sweep()
    resistance, pole = parameters.detector_node(frequency, 56e3 / np.abs(1 + 1j * frequency / 3.5e6))
    assert resistance == pytest.approx(56e3, rel=1e-4)
    assert pole == pytest.approx(3.5e6, rel=0.01)


def test_detector_sweep_starting_on_the_pole_fails():
    frequency = np.logspace(6, 9, 121)
    with pytest.raises(BenchError):
        parameters.detector_node(frequency, 56e3 / np.abs(1 + 1j * frequency / 3.5e6))


def test_corner_outside_the_sweep_fails():
    frequency = np.logspace(4, 9, 201)
    detector = np.full(frequency.shape, 56e3)
    with pytest.raises(BenchError):
        parameters.stage(frequency, detector * band_pass(frequency, 4.0, 4e3, 5e6), detector)


# injector and start-up

def test_injected_step():
    time = np.arange(0, 1.5e-6, 1e-9)
    drive = np.where(time > 0.5e-6, SUPPLY, 0.0)
    detector = 0.003 - 0.009 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 50e-9))
    assert parameters.injected_step(time, drive, detector) == pytest.approx(0.009, rel=1e-3)
    with pytest.raises(BenchError):
        parameters.injected_step(time, drive, 0.006 - detector)
    with pytest.raises(BenchError):
        parameters.injected_step(time, np.zeros_like(time), detector)


def ready_record(release=450e-6, early=False):
    time = np.arange(0, 500e-6, 0.2e-6)
    supply = np.clip(time / 10e-6, 0, 1) * SUPPLY
    ready = np.where(time > release, supply, 0.0)
    if early:
        ready = supply.copy()
    return time, supply, ready


def test_ready_delay():
    assert parameters.ready_delay(*ready_record()) == pytest.approx(441e-6, abs=0.3e-6)


def test_ready_high_during_the_ramp_fails():
    with pytest.raises(BenchError):
        parameters.ready_delay(*ready_record(early=True))


def test_ready_never_rising_fails():
    with pytest.raises(BenchError):
        parameters.ready_delay(*ready_record(release=1))


# recorded outputs of the block decks

def copy_case(folder):
    for path in CASE.iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def never_run(name, folder, parameters=None):
    return 0.0


def test_recorded_case(tmp_path):
    # outputs of the block decks at tt, with detector.dat, restore.dat and inject_step.dat averaged over short
    # bins, gate.dat cut to the two windows it is read in, and delay.dat, limit.dat and trip.dat thinned away
    # from their edges and peaks; the figures are those that the full records gave
    values, checks, _ = parameters.measure(copy_case(tmp_path), run=never_run)
    expected = {
        "match_gain": 4.13843,
        "detector_coefficient": 61.7158,
        "detector_exponent": 1.98918,
        "detector_pole_hz": 3.64063e6,
        "inject_step": 0.00914259,
        "amplifier1_gain": 4.01207,
        "amplifier1_highpass_hz": 3776.3,
        "amplifier1_lowpass_hz": 4.69397e6,
        "amplifier1_restore_v": -0.0356764,
        "amplifier1_limit_v": 0.347959,
        "amplifier2_gain": 4.15651,
        "amplifier2_highpass_hz": 3118.74,
        "amplifier2_lowpass_hz": 6.3323e6,
        "amplifier2_restore_v": 0.0446727,
        "amplifier2_limit_v": 0.888559,
        "trip_rising_v": 0.0446265,
        "trip_falling_v": 0.0364269,
        "delay_rising_s": 7.18444e-8,
        "delay_falling_s": 1.04283e-7,
        "noise_rms_v": 0.00336018,
        "noise_density_v": 2.42625e-6,
        "ready_delay_s": 4.43272e-4,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name
    assert abs(values["idle_v"]) < 1e-4
    assert checks["match_gain_ac"] == pytest.approx(4.17701, rel=1e-4)
    assert checks["detector_step_40_v"] == pytest.approx(0.0110776, rel=1e-3)
    assert checks["gate_40_v"] == pytest.approx(0.0130869, rel=1e-4)


@pytest.mark.parametrize("missing", ["small_signal.dat", "noise.txt", "noise_density.dat", "detector_noise.txt",
                                     "match_gain.txt", "detector.dat", "gate.dat", "trip.dat", "delay.dat",
                                     "limit.dat", "restore.dat", "inject_step.dat", "ready.dat"])
def test_missing_output_fails(tmp_path, missing):
    (copy_case(tmp_path) / missing).unlink()
    with pytest.raises(BenchError):
        parameters.measure(tmp_path, run=never_run)


@pytest.mark.parametrize("garbled", ["small_signal.dat", "gate.dat", "trip.dat", "delay.dat", "ready.dat"])
def test_garbled_output_fails(tmp_path, garbled):
    path = copy_case(tmp_path) / garbled
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        parameters.measure(tmp_path, run=never_run)


def test_garbled_number_fails(tmp_path):
    (copy_case(tmp_path) / "match_gain.txt").write_text("match_gain = four\n")
    with pytest.raises(BenchError):
        parameters.measure(tmp_path, run=never_run)


# parameter file

def test_written_file(tmp_path):
    values = {name: index + 0.5 for index, name in enumerate(parameters.NAMES)}
    output = tmp_path / "parameters.txt"
    parameters.write(output, values, {"chain_step_v": 0.16}, {"rf_step": 60.0}, ["generated here"])
    lines = output.read_text().splitlines()
    assert lines[0] == "# generated here"
    pairs = [line.split() for line in lines if not line.startswith("#")]
    assert [name for name, _ in pairs] == list(parameters.NAMES)
    assert all(float(value) == values[name] for name, value in pairs)


@pytest.mark.parametrize("broken", ["missing", "nan"])
def test_incomplete_values_fail(tmp_path, broken):
    values = {name: 1.0 for name in parameters.NAMES}
    if broken == "missing":
        del values["ready_delay_s"]
    else:
        values["noise_rms_v"] = math.nan
    with pytest.raises(BenchError):
        parameters.write(tmp_path / "parameters.txt", values, {}, {}, ["generated here"])
    assert not (tmp_path / "parameters.txt").exists()


def test_script_outside_a_bench_fails(tmp_path):
    output = tmp_path / "parameters.txt"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "parameters.py"), str(output)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert not output.exists()
