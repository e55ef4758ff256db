"""Model bench: block benches, with the rf step of the whole receiver among them, and the real-number model."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

from burst import lowest_high  # noqa: E402
from parameters import idle_end, segment, window_mean  # noqa: E402
from trip import settled_step  # noqa: E402
from waveform import BenchError, column, read_table, report  # noqa: E402

CHIP_NS = 1000.0
SAMPLE_NS = 750.0
STEP_START_NS = 55.0
STEP_END_NS = 550.0

# the rf of the block benches' step deck, edges at their midpoints: -50 dBm, off, then -40 dBm
RF_STEP_EVENTS = "55 -50 1 0 0\n405 -50 0 0 0\n755 -40 1 0 0\n1265 -40 0 0 0\nend 2000\n"
RF_STEP_FULL_START_NS = 600.0
AMPLITUDE_50DBM = 0.3162278
STEP_40_WINDOW = 0.15e-6
STEP_50_WINDOW = 0.1e-6
IDLE_BEFORE_BURST_NS = 20000.0
SEED = 1


def prbs7_chips(bits):
    """Manchester chips of PRBS-7 (x^7 + x^6 + 1, seed all ones), a one as high then low."""
    state = 0x7F
    chips = []
    for _ in range(bits):
        bit = (state >> 6) & 1
        chips += [bit, 1 - bit]
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return chips


# events and traces

def burst_events(chips, power_dbm, start_ns, tail_ns=5000.0, test_mode=False):
    """Events that send chips from start_ns, as rf at power_dbm or through the injector."""
    lines = []
    for index, chip in enumerate(chips):
        at = start_ns + index * CHIP_NS
        if test_mode:
            lines.append(f"{at:.3f} {power_dbm} 0 1 {chip}")
        else:
            lines.append(f"{at:.3f} {power_dbm} {chip} 0 0")
    end = start_ns + len(chips) * CHIP_NS
    off = "0 1 0" if test_mode else "0 0 0"
    lines.append(f"{end:.3f} {power_dbm} {off}")
    lines.append(f"end {end + tail_ns:.3f}")
    return "\n".join(lines) + "\n"


def read_trace(path):
    table = read_table(path)
    return {name: column(table, name) for name in ("time", "rf_on", "inject", "comparator_in", "dout")}


def decode_errors(trace, chips, start_ns):
    """Bit errors with each chip sampled SAMPLE_NS into it, a bit wrong when either chip is."""
    time, dout = trace["time"], trace["dout"]
    moments = start_ns + np.arange(len(chips)) * CHIP_NS + SAMPLE_NS
    if moments[-1] > time[-1]:
        raise BenchError("the model's trace ends before the last chip")
    samples = dout[np.searchsorted(time, moments)] > 0.5
    wrong = samples != np.array(chips, dtype=bool)
    return int(np.count_nonzero(wrong[0::2] | wrong[1::2]))


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise BenchError(f"{path}: unreadable line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path}: {line!r} is no number") from None
    return values


# simulators

def run(command, folder, log):
    with open(folder / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed, see {folder / log}")


def model(folder, name, parameters, events, noise, seed=SEED):
    """Compiles and runs the model around model/bench_tb.sv, and returns its trace."""
    case = folder / name
    case.mkdir(exist_ok=True)
    (case / "events.txt").write_text(events)
    binary = case / "bench.vvp"
    run(["iverilog", "-g2012", "-o", binary.name, "-s", "model_bench",
         f"-Pmodel_bench.PARAMETERS=\"{Path(parameters).resolve()}\"",
         f"-Pmodel_bench.NOISE={int(noise)}", f"-Pmodel_bench.SEED={seed}",
         str(ROOT / "model" / "receiver.sv"), str(ROOT / "model" / "bench_tb.sv")], case, "compile.log")
    run(["vvp", "-n", binary.name], case, "run.log")
    return read_trace(case / "trace.txt")


# figures

def comparator_steps(time, envelope, comparator):
    """Settled comparator steps at -40 and -50 dBm in the record of the rf step deck, each less the idle
    level before the rf, over the windows that the block benches read the detector steps in."""
    idle = window_mean(time, comparator, time[0], idle_end(time, envelope))
    _, full_end = segment(time, envelope >= 0.999, "rf at -40 dBm")
    _, low_end = segment(time, np.abs(envelope - AMPLITUDE_50DBM) < 1e-3, "rf at -50 dBm")
    steps = (window_mean(time, comparator, full_end - STEP_40_WINDOW, full_end) - idle,
             window_mean(time, comparator, low_end - STEP_50_WINDOW, low_end) - idle)
    if min(steps) <= 0:
        raise BenchError("rf does not raise the comparator input")
    return steps


def transistor_steps(folder):
    table = read_table(folder / "rf_step.dat")
    return comparator_steps(column(table, "time"), column(table, "v(env)"),
                            column(table, "v(xcore.op2)") - column(table, "v(xcore.on2)"))


def model_steps(folder, parameters):
    """The model through the same rf as the step deck."""
    trace = model(folder, "rf_step", parameters, RF_STEP_EVENTS, noise=False)
    time = trace["time"]
    envelope = np.where(time < RF_STEP_FULL_START_NS, AMPLITUDE_50DBM, 1.0) * trace["rf_on"]
    return comparator_steps(time * 1e-9, envelope, trace["comparator_in"])


def model_step(folder, parameters, power_dbm):
    events = f"{STEP_START_NS} {power_dbm} 1 0 0\nend {STEP_END_NS}\n"
    trace = model(folder, f"step_{-power_dbm}dbm", parameters, events, noise=False)
    envelope = trace["rf_on"].astype(float)
    return settled_step(trace["time"] * 1e-9, envelope, trace["comparator_in"])


def measure(folder, parameters):
    figures = {}

    # step against the transistors, the whole receiver in the block benches' rf step deck
    for power, on_transistors, on_model in zip((40, 50), transistor_steps(folder), model_steps(folder, parameters)):
        figures[f"step_{power}dbm_transistors_mv"] = on_transistors * 1e3
        figures[f"step_{power}dbm_model_mv"] = on_model * 1e3
    figures["step_error_db"] = 20 * math.log10(figures["step_40dbm_model_mv"] / figures["step_40dbm_transistors_mv"])

    # step over rf power on the model
    for power_dbm in range(-55, -29, 5):
        figures[f"step_model_{-power_dbm}dbm_mv"] = model_step(folder, parameters, power_dbm) * 1e3

    # 1000-chip burst at -50 dbm, with noise
    chips = prbs7_chips(500)
    trace = model(folder, "burst_50dbm", parameters, burst_events(chips, -50, IDLE_BEFORE_BURST_NS), noise=True)
    figures["ber_50dbm"] = decode_errors(trace, chips, IDLE_BEFORE_BURST_NS) / (len(chips) // 2)

    # 254-chip burst at -40 dbm, noise-free for the margin, then with noise for its bit errors
    chips = prbs7_chips(127)
    trips = read_parameters(parameters)
    trace = model(folder, "burst_40dbm", parameters, burst_events(chips, -40, IDLE_BEFORE_BURST_NS), noise=False)
    _, lowest, _, _ = lowest_high(trace["time"] * 1e-9, trace["rf_on"], trace["comparator_in"], 1.0)
    figures["long_burst_lowest_high_mv"] = lowest * 1e3
    figures["long_burst_margin_mv"] = (lowest - trips["trip_rising_v"]) * 1e3
    trace = model(folder, "burst_40dbm_noise", parameters, burst_events(chips, -40, IDLE_BEFORE_BURST_NS),
                  noise=True)
    figures["bit_errors_40dbm"] = decode_errors(trace, chips, IDLE_BEFORE_BURST_NS)

    # the same burst through the injector, as a tester sends it
    trace = model(folder, "burst_test_mode", parameters,
                  burst_events(chips, -40, IDLE_BEFORE_BURST_NS, test_mode=True), noise=False)
    _, lowest, _, _ = lowest_high(trace["time"] * 1e-9, trace["inject"], trace["comparator_in"], 1.0)
    figures["long_burst_test_lowest_high_mv"] = lowest * 1e3
    figures["long_burst_test_margin_mv"] = (lowest - trips["trip_rising_v"]) * 1e3
    return figures


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise BenchError("SIGNOFF_DIR is not set to a folder")
        parameters = folder / "parameters.txt"
        run([sys.executable, str(ROOT / "model" / "parameters.py"), str(parameters)], ROOT, str(folder / "blocks.log"))
        print("model bench: figures from the real-number model of the receiver, its parameters from the block benches")
        report(measure(folder, parameters))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
