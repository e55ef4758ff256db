"""Lowest high level of the comparator input over a long test-mode burst, against a comparator sample's rising trip."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from testmode import from_folder as bit_errors  # noqa: E402
from waveform import BenchError, column, crossings, main, read_number, read_table  # noqa: E402

SETTLING = 0.5e-6


def lowest_high(time, inject, differential, supply):
    """Lowest input over every run of high chips, from 0.5 us after inject rises until it falls."""
    half = 0.5 * supply
    rises = crossings(time, inject, half, True)
    falls = crossings(time, inject, half, False)
    if len(rises) < 100:
        raise BenchError(f"only {len(rises)} injected runs in the record")
    idle = time < rises[0]
    levels = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        window = (time >= rise + SETTLING) & (time <= later[0])
        if window.any():
            levels.append(np.min(differential[window]))
    return np.mean(differential[idle]), min(levels), len(levels)


def from_folder(folder):
    table = read_table(folder / "longburst.dat")
    inject = column(table, "v(inject)")
    supply = np.max(inject)
    idle, lowest, runs = lowest_high(column(table, "time"), inject,
                                     column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)"), supply)
    rising = read_number(folder / "trip.txt", "rising_trip_mv")
    falling = read_number(folder / "trip.txt", "falling_trip_mv")
    figures = {
        "idle_mv": idle * 1e3,
        "lowest_high_mv": lowest * 1e3,
        "high_runs": runs,
        "rising_trip_mv": rising,
        "falling_trip_mv": falling,
        "margin_mv": lowest * 1e3 - rising,
    }
    figures.update(bit_errors(folder))
    return figures


if __name__ == "__main__":
    main(from_folder)
