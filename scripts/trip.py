"""Untrimmed comparator trip against the rms noise and half the -40 dBm step."""

import numpy as np

from waveform import BenchError, column, crossings, main, read_number, read_table

RAMP_START = 0.1e-6
SETTLED = (1.5e-6, 1.7e-6)


def measure(time, dout, differential, supply, noise_rms):
    half = 0.5 * np.max(supply)
    idle = time < RAMP_START
    settled = (time >= SETTLED[0]) & (time <= SETTLED[1])
    if not idle.any() or not settled.any():
        raise BenchError("the record does not cover the idle and settled windows")
    if np.any(dout[idle] > half):
        raise BenchError("dout is high before the rf starts")

    rises = crossings(time, dout, half, True)
    if not len(rises):
        raise BenchError("dout never rises, so the trip lies above the step")
    baseline = np.mean(differential[idle])
    trip = np.interp(rises[0], time, differential) - baseline
    step = np.mean(differential[settled]) - baseline
    if step <= 0:
        raise BenchError("the settled step is not positive")

    return {
        "trip_mv": trip * 1e3,
        "half_step_mv": 0.5 * step * 1e3,
        "noise_uv": noise_rms * 1e6,
        "trip_over_noise": trip / noise_rms,
        "trip_over_half_step": trip / (0.5 * step),
    }


def from_folder(folder):
    table = read_table(folder / "trip.dat")
    noise = read_number(folder / "noise.txt", "onoise_total")
    if noise <= 0:
        raise BenchError("the integrated noise is not positive")
    return measure(column(table, "time"), column(table, "v(dout)"),
                   column(table, "v(xrx.op2)") - column(table, "v(xrx.on2)"),
                   column(table, "v(vdd)"), noise)


if __name__ == "__main__":
    main(from_folder)
