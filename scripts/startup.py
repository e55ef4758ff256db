"""Settling time after power-up, a late bench current and a supply dip."""

import numpy as np

from waveform import BenchError, column, crossings, main, read_table

CASES = ("ramp10us", "ramp100us", "ramp1ms", "late", "dip")
BAND = 5e-3
DRIFT = 1e-3
TAIL = 0.1
LOW_INPUT = 0.3


def start_time(time, supply, bench):
    """The last rise through 90% of the supply or of the bench current, whichever is later."""
    starts = []
    for values in (supply, bench):
        level = 0.9 * np.max(values)
        rises = crossings(time, values, level, True)
        if values[0] >= level:
            rises = np.concatenate(([time[0]], rises))
        if not len(rises):
            raise BenchError("the supply or the bench current never reaches 90%")
        starts.append(rises[-1])
    return max(starts)


def dout_rise(time, supply, dout):
    """The first time at which dout passes the low input level of a gate on the full supply, or None."""
    high = np.nonzero(dout > LOW_INPUT * np.max(supply))[0]
    return time[high[0]] if len(high) else None


def measure(time, supply, bench, dout, ready, positive, negative):
    """Microseconds from the start until ready is high and both outputs stay within 5 mV of their final values.
    dout must stay low over the whole record, since a host may watch it from the first moment of power."""
    rise = dout_rise(time, supply, dout)
    if rise is not None:
        raise BenchError(f"dout rises at {rise * 1e6:.1f} us")
    start = start_time(time, supply, bench)
    after = time >= start
    if np.count_nonzero(after) < 20:
        raise BenchError("the record ends at the start")
    tail = time >= time[-1] - TAIL * (time[-1] - start)
    finals = [np.mean(values[tail]) for values in (positive, negative)]
    wrong = (np.abs(positive - finals[0]) > BAND) | (np.abs(negative - finals[1]) > BAND)
    wrong |= ready < 0.5 * supply
    wrong &= after
    if any(np.ptp(values[tail]) > DRIFT for values in (positive, negative)) or np.any(wrong & tail):
        return np.nan
    late = np.nonzero(wrong)[0]
    settled = time[late[-1] + 1] if len(late) else start
    return (settled - start) * 1e6


def from_folder(folder):
    figures = {}
    for case in CASES:
        table = read_table(folder / f"startup_{case}.dat")
        try:
            figures[f"settle_{case}_us"] = measure(
                column(table, "time"), column(table, "v(vdd)"), column(table, "v(bench)"), column(table, "v(dout)"),
                column(table, "v(ready)"), column(table, "v(xrx.xcore.op2)"), column(table, "v(xrx.xcore.on2)"))
        except BenchError as error:
            raise BenchError(f"{case}: {error}") from None
    unsettled = [name for name, value in figures.items() if np.isnan(value)]
    if unsettled:
        raise BenchError(f"never settles: {', '.join(unsettled)}")
    figures["settle_us"] = max(figures.values())
    return figures


if __name__ == "__main__":
    main(from_folder)
