"""Rising trip at the trip bench's ramp and at a tenth of its rate, and the falling trip on a slow fall."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from trip import from_folder as trip_figures, idle_window, ramp_trip, record  # noqa: E402
from waveform import BenchError, crossings, main  # noqa: E402


def falling_trip(time, envelope, dout, differential, supply):
    """Differential input, less its idle level, where dout falls through half the supply after the power falls."""
    half = 0.5 * np.max(supply)
    idle = idle_window(time, envelope)
    falling = np.nonzero(np.diff(envelope) < 0)[0]
    if not len(falling):
        raise BenchError("the power never falls")
    falls = crossings(time, dout, half, False)
    falls = falls[falls > time[falling[0]]]
    if not len(falls):
        raise BenchError("dout never falls, so the falling trip lies below the idle level")
    return np.interp(falls[0], time, differential) - np.mean(differential[idle])


def from_folder(folder):
    folder = Path(folder)
    figures = trip_figures(folder)
    figures["trip_slow_mv"] = ramp_trip(*record(folder / "trip_slow.dat")) * 1e3
    figures["falling_trip_slow_mv"] = falling_trip(*record(folder / "trip_fall.dat")) * 1e3
    return figures


if __name__ == "__main__":
    main(from_folder)
