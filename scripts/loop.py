#!/usr/bin/env python3
"""Phase margin of both amplifier stages from the loop bench's AC sweep.

Each stage is a capacitive-feedback amplifier whose gain with unlimited loop gain is minus
its capacitor ratio, Cin over Cf. By the asymptotic-gain model its measured gain is
G = (G_ideal T + G_direct) / (1 + T), so the return ratio is
T = (G - G_direct) / (G_ideal - G). G_direct, the capacitive feedthrough, is read at the
top of the sweep, where T has fallen far below one.
"""

import os
import sys

import numpy as np

# cin over cf from the cap_cmim area and perimeter terms
FIRST_GAIN = -4 * (1.5 * 5.0 * 5.0 + 0.04 * 20.0) / (1.5 * 4.87 * 4.87 + 0.04 * 19.48)
SECOND_GAIN = -4 * (1.5 * 3.5 * 3.5 + 0.04 * 14.0) / (1.5 * 3.32 * 3.32 + 0.04 * 13.28)
FLAT_TOLERANCE = 0.02


def read_sweep(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or names[0] != "frequency" or not rows:
        raise ValueError(f"{path}: no frequency sweep")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")
    frequency = data[:, 0]
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 >= len(names) or names[column + 1] != name:
            raise ValueError(f"{path}: {name} is not written as real and imaginary parts")
        vectors[name] = data[:, column] + 1j * data[:, column + 1]
        column += 2
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, vectors


def return_ratio(frequency, gain, ideal):
    direct = gain[-1]
    decade = frequency[-1] / 10
    below = gain[np.argmin(np.abs(frequency - decade))]
    if abs(below - direct) > FLAT_TOLERANCE * abs(ideal):
        raise ValueError("the sweep stops before the feedthrough is flat")
    return (gain - direct) / (ideal - gain)


def phase_margin(frequency, ratio):
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    margins = []
    for index in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise ValueError("the return ratio never falls through one")
    return min(margins)


def stage_margins(frequency, vectors):
    detector = vectors["v(xrx.outp)"]
    first = vectors["v(xrx.xcore.op1)"]
    second = vectors["v(xrx.xcore.on2)"]
    return (
        phase_margin(frequency, return_ratio(frequency, first / detector, FIRST_GAIN)),
        phase_margin(frequency, return_ratio(frequency, second / first, SECOND_GAIN)),
    )


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, vectors = read_sweep(os.path.join(folder, "loop.dat"))
        first, second = stage_margins(frequency, vectors)
    except (OSError, ValueError, KeyError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    print(f"pm_first_deg = {first:.2f}")
    print(f"pm_second_deg = {second:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
