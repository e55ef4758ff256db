"""The model's comparator input over a 254-chip test-mode burst against the transistors' (make model-compare)."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

from bench import model  # noqa: E402
from burst import burst_mean, lowest_high  # noqa: E402
from waveform import BenchError, column, crossings, read_table, report  # noqa: E402

LEAD_NS = 20000.0


def transistor_record(path):
    table = read_table(path)
    time = column(table, "time")
    inject = column(table, "v(inject)")
    differential = column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)")
    return time, inject, differential


def inject_events(time, inject, tail_ns=5000.0):
    """The record's inject edges as model events, the first rise LEAD_NS after the model's ready."""
    half = 0.5 * np.max(inject)
    rises = crossings(time, inject, half, True)
    falls = crossings(time, inject, half, False)
    if not len(rises) or not len(falls):
        raise BenchError("the record has no inject edges")
    offset = rises[0] * 1e9 - LEAD_NS
    edges = sorted([(t * 1e9 - offset, 1) for t in rises] + [(t * 1e9 - offset, 0) for t in falls])
    lines = [f"{at:.3f} -40 0 1 {level}" for at, level in edges]
    lines.append(f"end {edges[-1][0] + tail_ns:.3f}")
    return "\n".join(lines) + "\n", offset


def compare(record, parameters, folder):
    time, inject, differential = transistor_record(record)
    events, offset = inject_events(time, inject)
    trace = model(folder, "long_burst_test_mode", parameters, events, noise=False)

    # the model's trace on the record's time axis, in seconds
    model_time = (trace["time"] + offset) * 1e-9
    model_inject = trace["inject"] * np.max(inject)
    model_level = trace["comparator_in"]

    figures = {}
    for name, (t, pulse, level) in {
        "transistors": (time, inject, differential),
        "model": (model_time, model_inject, model_level),
    }.items():
        idle, lowest, moment, runs = lowest_high(t, pulse, level, np.max(inject))
        figures[f"{name}_lowest_high_mv"] = (lowest - idle) * 1e3
        figures[f"{name}_lowest_high_us"] = moment * 1e6
        figures[f"{name}_mean_shift_mv"] = (burst_mean(t, pulse, level, np.max(inject)) - idle) * 1e3
        first = crossings(t, pulse, 0.5 * np.max(inject), True)[0]
        window = (t >= first + 0.75e-6) & (t <= first + 0.95e-6)
        figures[f"{name}_first_high_mv"] = (np.mean(level[window]) - idle) * 1e3

    # difference over the burst, each less its own idle level
    half = 0.5 * np.max(inject)
    start = crossings(time, inject, half, True)[0]
    end = crossings(time, inject, half, False)[-1]
    burst = (time >= start) & (time <= end)
    idle = time < start
    model_on_record = np.interp(time[burst], model_time, model_level)
    model_idle = np.mean(model_level[model_time < start])
    difference = (model_on_record - model_idle) - (differential[burst] - np.mean(differential[idle]))
    figures["rms_difference_mv"] = float(np.sqrt(np.mean(difference ** 2))) * 1e3
    figures["largest_difference_mv"] = float(np.max(np.abs(difference))) * 1e3
    return figures, (time, differential - np.mean(differential[idle]), model_time, model_level - model_idle)


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, transistors, model_time, model_level = curves
    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axes.plot(time * 1e6, transistors * 1e3, lw=0.6, label="extracted core")
    axes.plot(model_time * 1e6, model_level * 1e3, lw=0.6, label="model")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("comparator input (mV)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="longburst.dat of a nominal run of runs/longburst.toml")
    parser.add_argument("parameters", help="the model's parameter file of the same corner")
    parser.add_argument("folder", help="folder for the model's run")
    parser.add_argument("--plot", help="PNG of both waveforms")
    arguments = parser.parse_args()
    try:
        folder = Path(arguments.folder)
        folder.mkdir(parents=True, exist_ok=True)
        figures, curves = compare(Path(arguments.record), Path(arguments.parameters), folder)
        report(figures)
        if arguments.plot:
            plot(curves, arguments.plot)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
