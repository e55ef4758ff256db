"""Settling time after the supply ramp."""

import numpy as np

from waveform import BenchError, column, main, read_table

BAND = 5e-3
DRIFT = 1e-3
TAIL = 0.1


def measure(time, supply, dout, positive, negative):
    full = np.max(supply)
    above = np.nonzero(supply >= 0.9 * full)[0]
    if not len(above):
        raise BenchError("the supply never reaches 90%")
    ramp_done = time[above[0]]
    tail = time >= time[-1] - TAIL * (time[-1] - ramp_done)
    finals = [np.mean(values[tail]) for values in (positive, negative)]
    wrong = (np.abs(positive - finals[0]) > BAND) | (np.abs(negative - finals[1]) > BAND) | (dout > 0.5 * full)
    drifting = any(np.ptp(values[tail]) > DRIFT for values in (positive, negative))
    late = np.nonzero(wrong)[0]
    if drifting or (len(late) and tail[late[-1]]):
        return {"settle_us": np.nan}
    settled = time[late[-1] + 1] if len(late) else ramp_done
    return {"settle_us": max(settled - ramp_done, 0.0) * 1e6}


def from_folder(folder):
    table = read_table(folder / "startup.dat")
    return measure(column(table, "time"), column(table, "v(vdd)"), column(table, "v(dout)"),
                   column(table, "v(xrx.xcore.op2)"), column(table, "v(xrx.xcore.on2)"))


if __name__ == "__main__":
    main(from_folder)
