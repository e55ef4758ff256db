"""Untrimmed comparator trip against the rms noise and half the -40 dBm step."""

import numpy as np

from waveform import BenchError, column, crossings, main, read_noise, read_table

SETTLED = 0.2e-6


def measure(time, envelope, dout, differential, supply, noise_rms):
    """The envelope sets the windows: idle before it leaves zero, settled over the last 0.2 us at full power."""
    half = 0.5 * np.max(supply)
    started = np.nonzero(envelope > 1e-3)[0]
    if not len(started):
        raise BenchError("the envelope never rises")
    idle = time < time[started[0]]
    settled = time >= time[-1] - SETTLED
    full = np.nonzero(envelope < 0.999)[0]
    if not idle.any() or time[full[-1]] > time[-1] - 2 * SETTLED:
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
    noise = read_noise(folder)
    return measure(column(table, "time"), column(table, "v(env)"), column(table, "v(dout)"),
                   column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)"),
                   column(table, "v(vdd)"), noise)


if __name__ == "__main__":
    main(from_folder)
