"""Injected step over the -40 dBm RF step at the comparator input, from the wrdata tables of benches/inject.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# windows relative to the drive edge, in seconds
BASELINE = (-0.15e-6, 0.0)
SETTLED = (0.5e-6, 0.7e-6)


class MeasureError(Exception):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no table")
    width = len(lines[0])
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != width or width != 3:
        raise MeasureError(f"{path}: expected time, drive and voltage columns")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: times or values are not usable")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def window_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def step(path):
    time, drive, voltage = read_table(path)
    level = 0.5 * np.max(drive)
    if level <= 0:
        raise MeasureError(f"{path}: the drive never rises")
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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(folder)
    except MeasureError as error:
        print(f"inject: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
