"""Untrimmed comparator trip against the rms noise and half the -40 dBm step."""

import numpy as np

from waveform import BenchError, column, crossings, main, read_noise, read_table

SETTLED = 0.15e-6


def idle_window(time, envelope):
    started = np.nonzero(envelope > 1e-3)[0]
    if not len(started):
        raise BenchError("the envelope never rises")
    idle = time < time[started[0]]
    if not idle.any():
        raise BenchError("the record has no idle time before the rf")
    return idle


def settled_step(time, envelope, differential):
    """Mean over the last 0.15 us at full power, less the idle level."""
    idle = idle_window(time, envelope)
    full = np.nonzero(envelope >= 0.999)[0]
    if not len(full) or time[full[0]] > time[-1] - 2 * SETTLED:
        raise BenchError("the step record does not settle at full power")
    step = np.mean(differential[time >= time[-1] - SETTLED]) - np.mean(differential[idle])
    if step <= 0:
        raise BenchError("the settled step is not positive")
    return step


def ramp_trip(time, envelope, dout, differential, supply):
    """Differential input, less its idle level, where dout first rises through half the supply."""
    half = 0.5 * np.max(supply)
    idle = idle_window(time, envelope)
    if np.any(dout[idle] > half):
        raise BenchError("dout is high before the rf starts")
    rises = crossings(time, dout, half, True)
    if not len(rises):
        raise BenchError("dout never rises, so the trip lies above the step")
    return np.interp(rises[0], time, differential) - np.mean(differential[idle])


def rising_delay(time, envelope, dout, differential, supply, trip):
    """Time from the input, less its idle level, passing trip to dout rising through half the supply."""
    half = 0.5 * np.max(supply)
    idle = idle_window(time, envelope)
    rises = crossings(time, dout, half, True)
    if not len(rises):
        raise BenchError("dout never rises on the step")
    passes = crossings(time, differential - np.mean(differential[idle]), trip, True)
    passes = passes[passes < rises[0]]
    if not len(passes):
        raise BenchError(f"dout rises on the step before its input passes {trip * 1e3:.2f} mV")
    return rises[0] - passes[-1]


def delay_free_trip(step_record, ramp_record):
    """The ramp's trip less the input's rise over the comparator's rising delay on the step. The delay
    is read after the trip that it corrects, so the two are solved together; the step moves the input
    far faster than the ramp, so a few rounds settle them."""
    time, envelope, dout, differential, supply = ramp_record
    half = 0.5 * np.max(supply)
    idle_level = np.mean(differential[idle_window(time, envelope)])
    rise = crossings(time, dout, half, True)
    trip = on_ramp = ramp_trip(*ramp_record)
    for _ in range(50):
        delay = rising_delay(*step_record, trip)
        moved = np.interp(rise[0] - delay, time, differential) - idle_level
        if abs(moved - trip) < 1e-6:
            return moved, on_ramp, delay
        trip = moved
    raise BenchError("the trip and the rising delay do not settle together")


def measure(step_record, ramp_record, noise_rms):
    """Each record is (time, envelope, dout, differential, supply)."""
    time, envelope, _, differential, _ = step_record
    step = settled_step(time, envelope, differential)
    trip, on_ramp, delay = delay_free_trip(step_record, ramp_record)
    return {
        "ramp_trip_mv": on_ramp * 1e3,
        "rising_delay_ns": delay * 1e9,
        "trip_mv": trip * 1e3,
        "half_step_mv": 0.5 * step * 1e3,
        "noise_uv": noise_rms * 1e6,
        "trip_over_noise": trip / noise_rms,
        "trip_over_half_step": trip / (0.5 * step),
    }


def record(path):
    table = read_table(path)
    return (column(table, "time"), column(table, "v(env)"), column(table, "v(dout)"),
            column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)"), column(table, "v(vdd)"))


def from_folder(folder):
    return measure(record(folder / "trip_step.dat"), record(folder / "trip_ramp.dat"), read_noise(folder))


if __name__ == "__main__":
    main(from_folder)
