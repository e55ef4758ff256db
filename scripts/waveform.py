"""Reading ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path):
    """{column name: array}, with the header's names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no table")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: rows do not match the header {names}")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key == name.lower():
            return values
    raise BenchError(f"no column {name} in {sorted(table)}")


def read_number(path, name):
    """The value of 'name = number' in a file that ngspice's print wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip().lower() == name.lower():
            try:
                number = float(value.split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"{path}: {line!r} is no number") from None
            if not math.isfinite(number):
                raise BenchError(f"{path}: {name} is not finite")
            return number
    raise BenchError(f"{path} has no line '{name} = number'")


def read_noise(folder):
    """The rms noise that the deck's .noise integrated and printed to noise.txt."""
    noise = read_number(Path(folder) / "noise.txt", "onoise_total")
    if noise <= 0:
        raise BenchError("the integrated noise is not positive")
    return noise


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure(run_folder()))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
