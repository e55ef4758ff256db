#!/usr/bin/env python3
"""Block figures of the receiver at the corner of a signoff command bench, written for the real-number model."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from waveform import BenchError, column, crossings, read_noise, read_number, read_table  # noqa: E402

DECKS = ROOT / "benches" / "blocks"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# in the order of the model's table
NAMES = (
    "match_gain", "detector_coefficient", "detector_exponent", "detector_pole_hz", "inject_step",
    "amplifier1_gain", "amplifier1_highpass_hz", "amplifier1_lowpass_hz", "amplifier1_restore_v",
    "amplifier1_limit_v",
    "amplifier2_gain", "amplifier2_highpass_hz", "amplifier2_lowpass_hz", "amplifier2_restore_v",
    "amplifier2_limit_v",
    "idle_v", "trip_rising_v", "trip_falling_v", "delay_rising_s", "delay_falling_s",
    "noise_rms_v", "noise_density_v", "ready_delay_s",
)

MIDBAND_HZ = 300e3
# the model refers the density back to the detector through its own gain at this frequency
NOISE_DENSITY_HZ = MIDBAND_HZ
CARRIER_HZ = 2.45e9
PORT_OHM = 50.0
STEP_40_WINDOW = 0.15e-6
STEP_50_WINDOW = 0.1e-6
GATE_PERIODS = 49
LIMIT_BEFORE_END = 0.2e-6
TRIP_START = 2e-6
INJECT_BEFORE = (-0.2e-6, 0.0)
INJECT_AFTER = (0.5e-6, 0.7e-6)
SQUARE_START = 2e-6
SQUARE_PERIOD = 2e-6
SQUARE_PERIODS_READ = 10


# time records

def window_mean(time, values, start, stop):
    """Time average from start to stop, with the record's own steps."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def segment(time, mask, what):
    """Start and end of the longest run of samples where mask holds."""
    index = np.nonzero(mask)[0]
    if not len(index):
        raise BenchError(f"the record has no {what}")
    breaks = np.nonzero(np.diff(index) > 1)[0]
    starts = np.concatenate(([index[0]], index[breaks + 1]))
    ends = np.concatenate((index[breaks], [index[-1]]))
    longest = np.argmax(time[ends] - time[starts])
    return time[starts[longest]], time[ends[longest]]


def idle_end(time, envelope):
    started = np.nonzero(envelope > 1e-3)[0]
    if not len(started) or started[0] == 0:
        raise BenchError("the record has no idle time before the rf")
    return time[started[0] - 1]


def detector_steps(time, envelope, detector):
    """Settled falls of outp - outn at full power and at 0.3162 of the amplitude, each less the idle level
    before the rf."""
    idle = idle_end(time, envelope)
    full_start, full_end = segment(time, envelope >= 0.999, "rf at full power")
    low_start, low_end = segment(time, np.abs(envelope - 0.3162278) < 1e-3, "rf at -50 dBm")
    if full_end - full_start < 2 * STEP_40_WINDOW or low_end - low_start < 2 * STEP_50_WINDOW:
        raise BenchError("the rf is not held long enough to settle")
    detector_idle = window_mean(time, detector, time[0], idle)
    step_40 = detector_idle - window_mean(time, detector, full_end - STEP_40_WINDOW, full_end)
    step_50 = detector_idle - window_mean(time, detector, low_end - STEP_50_WINDOW, low_end)
    if step_40 <= 0 or step_50 <= 0:
        raise BenchError("rf does not pull outp down")
    return step_40, step_50


def carrier_amplitude(time, values, stop, periods=GATE_PERIODS):
    """Peak amplitude of the carrier over whole periods up to stop, from a least-squares fit of a constant
    and the first three harmonics, which the uneven steps of the record do not bias."""
    start = stop - periods / CARRIER_HZ
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"{periods} carrier periods before {stop:.4g} s lie outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * periods:
        raise BenchError("the record has fewer than 8 samples a carrier period")
    phase = 2 * math.pi * CARRIER_HZ * time[inside]
    basis = [np.ones(len(phase))]
    for harmonic in (1, 2, 3):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(basis), values[inside], rcond=None)
    return float(math.hypot(fit[1], fit[2]))


def gate_amplitudes(time, envelope, gate):
    """Carrier amplitude at the detector gate at the end of the full-power and of the -50 dBm rf."""
    _, full_end = segment(time, envelope >= 0.999, "rf at full power")
    _, low_end = segment(time, np.abs(envelope - 0.3162278) < 1e-3, "rf at -50 dBm")
    return carrier_amplitude(time, gate, full_end), carrier_amplitude(time, gate, low_end)


def detector_law(step_40, step_50, gate_40, gate_50):
    """Coefficient k and exponent n of step = k gate^n through the two powers."""
    if min(step_40, step_50, gate_40, gate_50) <= 0:
        raise BenchError("detector steps and gate amplitudes must be positive")
    if not (step_40 > step_50 and gate_40 > gate_50):
        raise BenchError("the -40 dBm step or gate amplitude is not above the -50 dBm one")
    exponent = math.log(step_40 / step_50) / math.log(gate_40 / gate_50)
    return step_40 / gate_40 ** exponent, exponent


def port_amplitude(power_dbm):
    """Peak voltage of the available power at the port, half the generator's open-circuit amplitude."""
    return math.sqrt(2 * PORT_OHM * 1e-3 * 10 ** (power_dbm / 10))


def comparator_delays(time, envelope, comparator, dout, supply, trip_rising, trip_falling):
    """Time from the comparator input passing each static trip to dout passing half the supply,
    on the first rf edge up and down."""
    half = 0.5 * np.max(supply)
    idle = idle_end(time, envelope)
    input_rise = comparator - window_mean(time, comparator, time[0], idle)
    if np.any(dout[time <= idle] > half):
        raise BenchError("dout is high before the rf starts")
    full_start, full_end = segment(time, envelope >= 0.999, "rf at full power")
    delays = []
    for rising, after, trip in ((True, idle, trip_rising), (False, full_end, trip_falling)):
        edges = crossings(time, dout, half, rising)
        edges = edges[edges > after]
        if not len(edges):
            raise BenchError(f"dout never {'rises' if rising else 'falls'} on the rf step")
        passes = crossings(time, input_rise, trip, rising)
        passes = passes[(passes > after) & (passes < edges[0])]
        if not len(passes):
            raise BenchError(f"dout switches before the input passes its static trip of {trip * 1e3:.2f} mV")
        delays.append(edges[0] - passes[-1])
    return tuple(delays)


def static_trips(time, comparator, dout, supply):
    """Idle level, the input less idle where dout rises and falls through half the supply, and the input's
    slope over the microsecond before each."""
    half = 0.5 * np.max(supply)
    idle = window_mean(time, comparator, time[0], TRIP_START)
    if np.any(dout[time <= TRIP_START] > half):
        raise BenchError("dout is high at idle")
    rises = crossings(time, dout, half, True)
    falls = crossings(time, dout, half, False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise BenchError(f"dout rose {len(rises)} and fell {len(falls)} times, not once each in turn")
    rising = np.interp(rises[0], time, comparator) - idle
    falling = np.interp(falls[0], time, comparator) - idle
    if not rising > falling:
        raise BenchError("the rising trip is not above the falling trip")
    slopes = [(np.interp(at, time, comparator) - np.interp(at - 1e-6, time, comparator)) / 1e-6
              for at in (rises[0], falls[0])]
    return idle, rising, falling, slopes[0], slopes[1]


def injected_step(time, drive, detector):
    """Fall of outp - outn from before the inject edge to after it settles."""
    level = 0.5 * np.max(drive)
    if level <= 0 or drive[0] > level:
        raise BenchError("inject never rises")
    edge = crossings(time, drive, level, True)[0]
    step = (window_mean(time, detector, edge + INJECT_BEFORE[0], edge + INJECT_BEFORE[1])
            - window_mean(time, detector, edge + INJECT_AFTER[0], edge + INJECT_AFTER[1]))
    if step <= 0:
        raise BenchError("the injector does not pull outp down")
    return step


def stage_limits(time, envelope, outputs):
    """Highest rise of each stage output above its idle level on the ramp, which must come well before
    the ramp ends, so that the output has stopped following its input."""
    idle = idle_end(time, envelope)
    limits = []
    for values in outputs:
        peak = np.argmax(values)
        rise = values[peak] - window_mean(time, values, time[0], idle)
        if rise <= 0 or time[peak] <= idle:
            raise BenchError("a stage output does not rise on the ramp")
        if time[peak] > time[-1] - LIMIT_BEFORE_END:
            raise BenchError("a stage output still rises at the end of the ramp and reaches no limit")
        limits.append(float(rise))
    return limits


def ready_delay(time, supply, ready):
    """From the supply's last rise through 90% of its final value to ready rising through half of it."""
    final = supply[-1]
    starts = crossings(time, supply, 0.9 * final, True)
    if not len(starts):
        raise BenchError("the supply never reaches 90%")
    start = starts[-1]
    if np.interp(start, time, ready) > 0.5 * final:
        raise BenchError("ready is already high when the supply reaches 90%")
    rises = crossings(time, ready, 0.5 * final, True)
    rises = rises[rises > start]
    if not len(rises):
        raise BenchError("ready never rises")
    return rises[0] - start


# square wave and restore constant

def log_cosh(value):
    return np.logaddexp(value, -value) - math.log(2)


def restore_constant(mean, swing):
    """Va whose law settles a square wave of peak-to-peak swing at mean: mean = Va ln cosh(swing / (2 Va)).
    Va takes the sign of the mean, and the mean must lie within half the swing."""
    if not swing > 0:
        raise BenchError("the square wave has no swing")
    if not 0 < abs(mean) < swing / 2:
        raise BenchError(f"a mean of {mean * 1e3:.3f} mV has no restore constant on a swing of {swing * 1e3:.3f} mV")
    target = abs(mean)
    low, high = swing * 1e-6, 10 * swing ** 2 / (8 * target)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * log_cosh(swing / (2 * middle)) > target:
            low = middle
        else:
            high = middle
    return math.copysign(math.sqrt(low * high), mean)


def square_response(time, values):
    """Settled mean and swing over the last whole periods of the square wave, less the idle level.
    Each period starts with its high half, and each level is read over the second half of its chip."""
    periods = int((time[-1] - SQUARE_START) / SQUARE_PERIOD + 1e-9)
    if periods < 2 * SQUARE_PERIODS_READ:
        raise BenchError("the square wave record is too short")
    idle = window_mean(time, values, time[0], SQUARE_START)
    means, highs, lows = [], [], []
    for index in range(periods - SQUARE_PERIODS_READ, periods):
        start = SQUARE_START + index * SQUARE_PERIOD
        half = SQUARE_PERIOD / 2
        means.append(window_mean(time, values, start, start + SQUARE_PERIOD))
        highs.append(window_mean(time, values, start + half / 2, start + half))
        lows.append(window_mean(time, values, start + 1.5 * half, start + SQUARE_PERIOD))
    return float(np.mean(means)) - idle, float(np.mean(highs) - np.mean(lows))


# frequency responses

def log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.4g} Hz lies outside the sweep")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


def corner(frequency, magnitude, reference, start, upward):
    """Frequency where the magnitude first falls through reference / sqrt(2), going up or down from start."""
    level = reference / math.sqrt(2)
    order = np.nonzero(frequency > start)[0] if upward else np.nonzero(frequency < start)[0][::-1]
    below = np.nonzero(magnitude[order] < level)[0]
    if not len(below) or below[0] == 0:
        raise BenchError(f"no {'low' if upward else 'high'}-pass corner within the sweep")
    outer, inner = order[below[0]], order[below[0] - 1]
    share = math.log(level / magnitude[inner]) / math.log(magnitude[outer] / magnitude[inner])
    return float(np.exp(math.log(frequency[inner]) + share * math.log(frequency[outer] / frequency[inner])))


def stage(frequency, output, input_):
    """Gain at MIDBAND_HZ and the -3 dB corners on either side of it."""
    ratio = output / input_
    gain = log_interpolate(frequency, ratio, MIDBAND_HZ)
    return (gain, corner(frequency, ratio, gain, MIDBAND_HZ, False),
            corner(frequency, ratio, gain, MIDBAND_HZ, True))


def detector_node(frequency, impedance):
    """Low-frequency resistance of the detector output and its -3 dB pole."""
    resistance = impedance[0]
    if abs(impedance[1] / resistance - 1) > 1e-3:
        raise BenchError("the detector impedance is not flat at the start of the sweep")
    return float(resistance), corner(frequency, impedance, resistance, frequency[0], True)


# decks

def ngspice_errors(log):
    return [line for line in log.splitlines() if line.strip().lower().startswith("error")]


def run_deck(name, folder, parameters=None):
    """Complete a block deck with the corner's header, the cells and the kit's standard cells,
    run it with ngspice in folder and return its CPU time in seconds."""
    source = DECKS / f"{name}.sp"
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    lines = source.read_text().splitlines()
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}"]
    includes += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines[:1] + includes + lines[1:]) + "\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or ngspice_errors(text):
        raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime


def environment():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT")
               if not os.environ.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run inside a signoff command bench")
    return Path(os.environ["SIGNOFF_DIR"])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        clean = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode == 0
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head if clean else f"{head} with uncommitted changes"


def small_signal_figures(folder):
    """Detector pole, stage gains and corners and the noise, with the detector's resistance and the match
    gain at the operating point."""
    values = {}
    table = read_table(folder / "small_signal.dat")
    frequency = column(table, "frequency")
    detector = column(table, "mag(detector)")
    first = column(table, "mag(first)")
    second = column(table, "mag(second)")
    resistance, values["detector_pole_hz"] = detector_node(frequency, detector)
    (values["amplifier1_gain"], values["amplifier1_highpass_hz"],
     values["amplifier1_lowpass_hz"]) = stage(frequency, first, detector)
    (values["amplifier2_gain"], values["amplifier2_highpass_hz"],
     values["amplifier2_lowpass_hz"]) = stage(frequency, second, first)
    values["noise_rms_v"] = read_noise(folder)
    spectrum = read_table(folder / "noise_density.dat")
    values["noise_density_v"] = log_interpolate(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"),
                                                NOISE_DENSITY_HZ)
    checks = {"match_gain_ac": read_number(folder / "match_gain.txt", "match_gain"),
              "detector_resistance_ohm": resistance,
              "detector_noise_v": read_number(folder / "detector_noise.txt", "onoise_total")}
    return values, checks


def detector_figures(folder):
    """Detector steps and gate amplitudes at -40 and -50 dBm, and outp at rest."""
    table = read_table(folder / "detector.dat")
    time, envelope, outp = column(table, "time"), column(table, "v(env)"), column(table, "v(outp)")
    steps = detector_steps(time, envelope, outp - column(table, "v(xcore.outn)"))
    outp_idle = window_mean(time, outp, time[0], idle_end(time, envelope))
    gate = read_table(folder / "gate.dat")
    return steps, gate_amplitudes(column(gate, "time"), column(gate, "v(env)"), column(gate, "v(rfg)")), outp_idle


def delay_figures(folder, trip_rising, trip_falling):
    table = read_table(folder / "delay.dat")
    return comparator_delays(column(table, "time"), column(table, "v(env)"),
                             column(table, "v(xcore.op2)") - column(table, "v(xcore.on2)"), column(table, "v(dout)"),
                             column(table, "v(vdd)"), trip_rising, trip_falling)


def limit_figures(folder):
    table = read_table(folder / "limit.dat")
    return stage_limits(column(table, "time"), column(table, "v(env)"),
                        [column(table, f"v(xcore.{positive})") - column(table, f"v(xcore.{negative})")
                         for positive, negative in (("op1", "on1"), ("op2", "on2"))])


def trip_figures(folder):
    table = read_table(folder / "trip.dat")
    return static_trips(column(table, "time"), column(table, "v(xcore.op2)") - column(table, "v(xcore.on2)"),
                        column(table, "v(dout)"), column(table, "v(vdd)"))


def restore_figures(folder):
    """Mean, swing and restore constant of each stage."""
    table = read_table(folder / "restore.dat")
    time = column(table, "time")
    figures = []
    for positive, negative in (("op1", "on1"), ("op2", "on2")):
        mean, swing = square_response(
            time, column(table, f"v(xcore.{positive})") - column(table, f"v(xcore.{negative})"))
        figures.append((mean, swing, restore_constant(mean, swing)))
    return figures


def inject_figure(folder):
    table = read_table(folder / "inject_step.dat")
    return injected_step(column(table, "time"), column(table, "v(inj_drive)"),
                         column(table, "v(outp)") - column(table, "v(xcore.outn)"))


def ready_figure(folder):
    table = read_table(folder / "ready.dat")
    return ready_delay(column(table, "time"), column(table, "v(vdd)"), column(table, "v(ready)"))


def measure(folder, run=None):
    """Run every block deck in turn and return the model's parameters, the check figures and the CPU times."""
    run = run or run_deck
    cpu = {}

    cpu["small_signal"] = run("small_signal", folder)
    values, checks = small_signal_figures(folder)

    # match gain and detector law, referred to the gate amplitude
    cpu["detector"] = run("detector", folder)
    (step_40, step_50), (gate_40, gate_50), checks["outp_v"] = detector_figures(folder)
    values["match_gain"] = gate_40 / port_amplitude(-40)
    values["detector_coefficient"], values["detector_exponent"] = detector_law(step_40, step_50, gate_40, gate_50)
    checks.update(detector_step_40_v=step_40, detector_step_50_v=step_50, gate_40_v=gate_40, gate_50_v=gate_50)
    checks["chain_step_v"] = step_40 * values["amplifier1_gain"] * values["amplifier2_gain"]
    step_current = step_40 / checks["detector_resistance_ohm"]

    highpass = {f"tau{index}": 1 / (2 * math.pi * values[f"amplifier{index}_highpass_hz"]) for index in (1, 2)}
    cpu["trip"] = run("trip", folder, {"step_current": step_current, **highpass})
    (values["idle_v"], values["trip_rising_v"], values["trip_falling_v"], checks["trip_rising_slope_v_per_s"],
     checks["trip_falling_slope_v_per_s"]) = trip_figures(folder)

    cpu["delay"] = run("delay", folder, {"step_current": step_current})
    values["delay_rising_s"], values["delay_falling_s"] = delay_figures(
        folder, values["trip_rising_v"], values["trip_falling_v"])

    cpu["limit"] = run("limit", folder, {"step_current": step_current})
    values["amplifier1_limit_v"], values["amplifier2_limit_v"] = limit_figures(folder)

    cpu["restore"] = run("restore", folder, {"step_current": step_current})
    for index, (mean, swing, constant) in enumerate(restore_figures(folder), start=1):
        values[f"amplifier{index}_restore_v"] = constant
        checks[f"square{index}_mean_v"], checks[f"square{index}_swing_v"] = mean, swing

    cpu["inject_step"] = run("inject_step", folder)
    values["inject_step"] = inject_figure(folder)

    cpu["ready"] = run("ready", folder)
    values["ready_delay_s"] = ready_figure(folder)
    return values, checks, cpu


def write(path, values, checks, cpu, heading):
    missing = [name for name in NAMES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in heading]
    lines += [f"{name} {values[name]:.6g}" for name in NAMES]
    lines += [f"# check {name} {value:.6g}" for name, value in checks.items()]
    lines += [f"# cpu_s {name} {seconds:.1f}" for name, seconds in cpu.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/parameters.py OUTPUT", file=sys.stderr)
        return 2
    try:
        folder = environment()
        values, checks, cpu = measure(folder)
        corner = os.environ["SIGNOFF_CORNER"]
        output = Path(argv[1]).resolve()
        shown = output.relative_to(ROOT) if output.is_relative_to(ROOT) else output
        heading = [
            f"generated by 'python3 model/parameters.py {shown}' in a signoff command bench at corner {corner} "
            f"({os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, "
            f"{os.environ.get('SIGNOFF_TEMP', '?')} C), commit {commit()}",
        ]
        write(argv[1], values, checks, cpu, heading)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
