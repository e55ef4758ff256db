"""Levels of the comparator input over a long Manchester burst, found from the pulse that sends it."""

import numpy as np

from waveform import BenchError, crossings

SETTLING = 0.5e-6

# 127 prbs-7 bits as manchester chips hold 96 runs of high chips
HIGH_RUNS = 96


def lowest_high(time, inject, differential, supply, runs=HIGH_RUNS):
    """Idle level before the burst, the lowest input over every run of high chips from 0.5 us
    after inject rises until it falls, the time of that low point, and the number of runs."""
    half = 0.5 * supply
    rises = crossings(time, inject, half, True)
    falls = crossings(time, inject, half, False)
    if len(rises) != runs or len(falls) != runs or np.any(falls <= rises):
        raise BenchError(f"{len(rises)} rising and {len(falls)} falling inject edges, "
                         f"where a whole burst has {runs} runs of high chips")
    idle = time < rises[0]
    if not idle.any():
        raise BenchError("the record has no idle time before the burst")
    lows = []
    for rise, fall in zip(rises, falls):
        window = (time >= rise + SETTLING) & (time <= fall)
        if not window.any():
            raise BenchError(f"no samples in the high run from {rise * 1e6:.3f} us")
        low = np.argmin(np.where(window, differential, np.inf))
        lows.append((differential[low], time[low]))
    level, moment = min(lows)
    return np.mean(differential[idle]), level, moment, len(lows)


def burst_mean(time, inject, differential, supply):
    """Mean input over the second half of the burst, from the first rise to the last fall."""
    half = 0.5 * supply
    start = crossings(time, inject, half, True)[0]
    end = crossings(time, inject, half, False)[-1]
    window = (time >= 0.5 * (start + end)) & (time <= end)
    return np.mean(differential[window])
