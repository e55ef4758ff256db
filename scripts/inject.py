"""Injected step over the -40 dBm RF step at the comparator input, from the wrdata tables of benches/inject.sp."""

import math
from pathlib import Path

import numpy as np

from waveform import BenchError, main, read_table

# windows relative to the drive edge, in seconds
BASELINE = (-0.15e-6, 0.0)
SETTLED = (0.5e-6, 0.7e-6)


def columns(path):
    """Time, drive and comparator input, in the order that the deck writes them."""
    table = read_table(path)
    if len(table) != 3:
        raise BenchError(f"{path}: expected time, drive and voltage columns")
    time, drive, voltage = table.values()
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: times do not increase")
    return time, drive, voltage


def window_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def step(path):
    time, drive, voltage = columns(path)
    level = 0.5 * np.max(drive)
    if level <= 0:
        raise BenchError(f"{path}: the drive never rises")
    edge = time[np.argmax(drive > level)]
    before = window_mean(time, voltage, edge + BASELINE[0], edge + BASELINE[1])
    after = window_mean(time, voltage, edge + SETTLED[0], edge + SETTLED[1])
    return after - before


def measure(folder):
    folder = Path(folder)
    rf = step(folder / "inject_rf.dat")
    injected = step(folder / "inject_test.dat")

    # rf makes the comparator input rise, and so must the injector
    ratio = math.nan
    if rf > 0 and injected > 0:
        ratio = 20 * math.log10(injected / rf)
    return {
        "rf_step_mv": rf * 1e3,
        "inject_step_mv": injected * 1e3,
        "inject_sign": 1 if injected > 0 else -1,
        "step_ratio_db": ratio,
    }


if __name__ == "__main__":
    main(measure)
