"""Model bench: block benches for the parameters, the real-number model, and the whole receiver's rf steps
against which the model is held."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

from burst import lowest_high  # noqa: E402
from parameters import run_deck  # noqa: E402
from trip import settled_step  # noqa: E402
from waveform import BenchError, column, read_table, report  # noqa: E402

CHIP_NS = 1000.0
SAMPLE_NS = 750.0
IDLE_BEFORE_BURST_NS = 20000.0
SEED = 1

# the compare deck's rf edge at its midpoint, and its end
STEP_START_NS = 55.0
STEP_END_NS = 550.0
COMPARE_DBM = (-40, -45, -35)

NOISE_RECORD_NS = 200000.0
NOISE_BAND_HZ = (10e3, 2e6)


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

def transistor_step(folder, power_dbm):
    """Settled comparator step of the compare deck's run at power_dbm."""
    table = read_table(folder / f"compare_{-power_dbm}dbm.dat")
    return settled_step(column(table, "time"), column(table, "v(env)"),
                        column(table, "v(xcore.op2)") - column(table, "v(xcore.on2)"))


def model_step(folder, parameters, power_dbm):
    """The model through the compare deck's rf, read in the same way."""
    events = f"{STEP_START_NS} {power_dbm} 1 0 0\nend {STEP_END_NS}\n"
    trace = model(folder, f"step_{-power_dbm}dbm", parameters, events, noise=False)
    envelope = trace["rf_on"].astype(float)
    return settled_step(trace["time"] * 1e-9, envelope, trace["comparator_in"])


def step_error(folder, parameters, power_dbm):
    """Transistor and model steps at power_dbm, and the model's error in dB."""
    on_transistors = transistor_step(folder, power_dbm)
    on_model = model_step(folder, parameters, power_dbm)
    return on_transistors, on_model, 20 * math.log10(on_model / on_transistors)


def step_comparison(folder, parameters):
    """Model against transistors at each power of the compare deck; the -40 dBm error is the row's."""
    figures = {}
    for power_dbm in COMPARE_DBM:
        name = f"{-power_dbm}dbm"
        on_transistors, on_model, error = step_error(folder, parameters, power_dbm)
        figures[f"step_{name}_transistors_mv"] = on_transistors * 1e3
        figures[f"step_{name}_model_mv"] = on_model * 1e3
        figures["step_error_db" if power_dbm == -40 else f"step_error_{name}_db"] = error
    return figures


def band_rms(time, values, low_hz, high_hz):
    """Rms of an evenly sampled record between two frequencies, from its Hann-windowed periodogram."""
    if len(values) < 1000:
        raise BenchError("the noise record is too short for a spectrum")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if not step > 0 or np.ptp(steps) > 1e-3 * step:
        raise BenchError("the noise record is not evenly sampled")
    window = np.hanning(len(values))
    spectrum = np.fft.rfft((values - np.mean(values)) * window)
    frequency = np.fft.rfftfreq(len(values), step)
    if not frequency[1] < low_hz < high_hz < frequency[-1]:
        raise BenchError(f"{low_hz:.4g} to {high_hz:.4g} Hz lies outside the record's spectrum")
    density = 2 * step * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    return float(math.sqrt(np.sum(density[band]) * frequency[1]))


def noise_figures(folder, parameters):
    """The model's comparator noise, whole and over the band of noise_rms_v, with no rf."""
    trace = model(folder, "noise", parameters, f"end {NOISE_RECORD_NS}\n", noise=True)
    time, values = trace["time"] * 1e-9, trace["comparator_in"]
    return {
        "noise_rms_mv": read_parameters(parameters)["noise_rms_v"] * 1e3,
        "noise_model_band_rms_mv": band_rms(time, values, *NOISE_BAND_HZ) * 1e3,
        "noise_model_rms_mv": float(np.std(values)) * 1e3,
    }


def measure(folder, parameters):
    # steps against the whole receiver's, which no parameter was taken from
    figures = step_comparison(folder, parameters)

    # step over rf power on the model
    for power_dbm in range(-55, -29, 5):
        figures[f"step_model_{-power_dbm}dbm_mv"] = model_step(folder, parameters, power_dbm) * 1e3

    # 1000-chip burst at -50 dbm, with noise
    chips = prbs7_chips(500)
    trace = model(folder, "burst_50dbm", parameters, burst_events(chips, -50, IDLE_BEFORE_BURST_NS), noise=True)
    figures["ber_50dbm"] = decode_errors(trace, chips, IDLE_BEFORE_BURST_NS) / (len(chips) // 2)
    figures.update(noise_figures(folder, parameters))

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

        # the compare deck reads no parameter, so it runs beside the block benches, one ngspice each
        with ThreadPoolExecutor(max_workers=2) as pool:
            blocks = pool.submit(run, [sys.executable, str(ROOT / "model" / "parameters.py"), str(parameters)],
                                 ROOT, str(folder / "blocks.log"))
            compare = pool.submit(run_deck, "compare_step", folder)
            blocks.result()
            compare.result()
        print("model bench: figures from the real-number model of the receiver, its parameters from the block benches")
        report(measure(folder, parameters))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
