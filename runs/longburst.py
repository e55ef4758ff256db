"""Lowest high level of the comparator input over a long test-mode burst, against a comparator sample's rising trip."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from burst import HIGH_RUNS, burst_mean, lowest_high  # noqa: E402
from testmode import from_folder as bit_errors  # noqa: E402
from waveform import BenchError, column, crossings, main, read_table, report  # noqa: E402

def static_trips(time, drive, output, supply):
    """Input at the one rise and the one fall of the comparator sample's output through half the supply."""
    half = 0.5 * supply
    if output[0] > half:
        raise BenchError("the comparator sample starts high")
    rises = crossings(time, output, half, True)
    falls = crossings(time, output, half, False)
    if len(rises) != 1 or len(falls) != 1:
        raise BenchError(f"the comparator sample rose {len(rises)} and fell {len(falls)} times "
                         "over the triangle, where once each is expected")
    if falls[0] < rises[0]:
        raise BenchError("the comparator sample fell before it rose")
    rising, falling = np.interp([rises[0], falls[0]], time, drive)
    if rising <= falling:
        raise BenchError("the rising trip of the comparator sample is not above its falling trip")
    return rising, falling


def measure(table, runs=HIGH_RUNS):
    time = column(table, "time")
    inject = column(table, "v(inject)")
    supply = np.max(inject)
    differential = column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)")
    idle, lowest, moment, count = lowest_high(time, inject, differential, supply, runs)
    rising, falling = static_trips(time, column(table, "v(diff)"), column(table, "v(dout_probe)"), supply)
    return {
        "idle_mv": idle * 1e3,
        "lowest_high_mv": lowest * 1e3,
        "lowest_high_us": moment * 1e6,
        "high_runs": count,
        "burst_mean_shift_mv": (burst_mean(time, inject, differential, supply) - idle) * 1e3,
        "rising_trip_mv": rising * 1e3,
        "falling_trip_mv": falling * 1e3,
        "margin_mv": (lowest - rising) * 1e3,
    }


def started_at_rest(folder):
    """A failed operating point becomes a transient one in ngspice, and leaves the amplifiers off rest."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    if "transient op started" in log.read_text(errors="replace").lower():
        raise BenchError("the operating point failed and ngspice started from a transient one, "
                         "so the chain did not start at rest")


def from_folder(folder):
    started_at_rest(folder)
    figures = measure(read_table(Path(folder) / "longburst.dat"))
    count = bit_errors(folder)
    if not np.isfinite(count["bit_errors"]):
        raise BenchError("the controller never read out its error count")
    figures.update(count)
    return figures


def samples(folder, corner=None):
    """Run folders of one corner's mismatch samples, in sample order."""
    found = {}
    for run in Path(folder).glob("*_sample_*"):
        number = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        if run.is_dir() and number and corner in (None, number.group(1)):
            found[(number.group(1), int(number.group(2)))] = run
    if not found:
        raise BenchError(f"{folder} holds no sample folders" + f" of corner {corner}" * bool(corner))
    corners = {corner for corner, _ in found}
    if len(corners) != 1:
        raise BenchError(f"{folder} mixes corners {sorted(corners)}")
    return [found[key] for key in sorted(found)]


def margin(lowest_highs, rising_trips):
    """Worst lowest high level less the mean rising trip and 3 sigma of the samples."""
    if len(rising_trips) < 2 or len(lowest_highs) != len(rising_trips):
        raise BenchError("the margin needs two samples or more of each figure")
    mean = float(np.mean(rising_trips))
    sigma = float(np.std(rising_trips, ddof=1))
    worst = float(np.min(lowest_highs))
    return {
        "samples": len(rising_trips),
        "worst_lowest_high_mv": worst,
        "rising_trip_mean_mv": mean,
        "rising_trip_sigma_mv": sigma,
        "rising_trip_3sigma_mv": mean + 3 * sigma,
        "margin_3sigma_mv": worst - mean - 3 * sigma,
    }


def summary(folder, corner=None):
    """A line a sample, then the margin over the samples that ran, and a failure if any did not."""
    runs = samples(folder, corner)
    rows = []
    failures = []
    for run in runs:
        try:
            rows.append((run.name, from_folder(run)))
        except BenchError as error:
            failures.append(f"{run.name}: {error}")
    names = ["lowest_high_mv", "lowest_high_us", "rising_trip_mv", "falling_trip_mv", "margin_mv",
             "burst_mean_shift_mv", "bit_errors", "bits_checked"]
    print(" ".join(["sample", *names]))
    for name, figures in rows:
        print(" ".join([name, *(f"{figures[key]:.6g}" for key in names)]))
    for failure in failures:
        print(f"failed {failure}", file=sys.stderr)
    totals = margin([figures["lowest_high_mv"] for _, figures in rows],
                    [figures["rising_trip_mv"] for _, figures in rows])
    totals["bit_errors_total"] = sum(figures["bit_errors"] for _, figures in rows)
    report(totals)
    if failures:
        raise BenchError(f"{len(failures)} of {len(runs)} samples failed, and the figures above leave them out")


if __name__ == "__main__":
    if len(sys.argv) in (3, 4) and sys.argv[1] == "summary":
        try:
            summary(*sys.argv[2:])
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            sys.exit(1)
    elif len(sys.argv) == 1:
        main(from_folder)
    else:
        print("usage: longburst.py [summary FOLDER [CORNER]]", file=sys.stderr)
        sys.exit(2)
