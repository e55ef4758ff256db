#!/usr/bin/env python3
"""Phase and gain margins of the four amplifier OTAs from the loop bench's AC sweeps.

Each stage is a capacitive-feedback amplifier whose gain with unlimited loop gain is minus
its capacitor ratio, Cin over Cf. By the asymptotic-gain model its measured gain is
G = (G_ideal T + G_direct) / (1 + T), so the return ratio is
T = (G - G_direct) / (G_ideal - G). G_direct, the capacitive feedthrough, is read at the
top of the sweep, where T has fallen far below one, so T is used only up to a decade below.
"""

import os
import sys

import numpy as np

# cin over cf from the cap_cmim area and perimeter terms
FIRST_GAIN = -4 * (1.5 * 5.0 * 5.0 + 0.04 * 20.0) / (1.5 * 4.87 * 4.87 + 0.04 * 19.48)
SECOND_GAIN = -4 * (1.5 * 3.5 * 3.5 + 0.04 * 14.0) / (1.5 * 3.32 * 3.32 + 0.04 * 13.28)
FLAT_TOLERANCE = 0.02

# excitation file, then the stage input, stage output and second-stage output it writes
SIDES = {
    "outp": ("loop_p.dat", "v(xrx.outp)", "v(xrx.xcore.op1)", "v(xrx.xcore.on2)"),
    "outn": ("loop_n.dat", "v(xrx.xcore.outn)", "v(xrx.xcore.on1)", "v(xrx.xcore.op2)"),
}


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
    """T up to a decade below the top of the sweep, where the feedthrough is read."""
    direct = gain[-1]
    decade = frequency[-1] / 10
    below = gain[np.argmin(np.abs(frequency - decade))]
    if abs(below - direct) > FLAT_TOLERANCE * abs(ideal):
        raise ValueError("the sweep stops before the feedthrough is flat")
    valid = frequency <= decade * (1 + 1e-9)
    return frequency[valid], ((gain - direct) / (ideal - gain))[valid]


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


def gain_margin(frequency, ratio):
    """Attenuation of T where its phase passes -180 degrees. Where it never does within the
    sweep, the attenuation at the top of the sweep, which bounds the margin from below."""
    magnitude = np.abs(ratio)
    if not np.any(magnitude < 1):
        raise ValueError("the return ratio never falls through one")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    attenuation = -20 * np.log10(magnitude)
    margins = []
    for index in np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]:
        share = (phase[index] + 180) / (phase[index] - phase[index + 1])
        margins.append(attenuation[index] + share * (attenuation[index + 1] - attenuation[index]))
    return min(margins) if margins else attenuation[-1]


def side_margins(frequency, vectors, side):
    """(phase, gain) margins of the first-stage and second-stage OTAs that one excitation reaches."""
    _, stage_input, first_output, second_output = SIDES[side]
    figures = []
    for gain, ideal in ((vectors[first_output] / vectors[stage_input], FIRST_GAIN),
                        (vectors[second_output] / vectors[first_output], SECOND_GAIN)):
        valid, ratio = return_ratio(frequency, gain, ideal)
        figures.append((phase_margin(valid, ratio), gain_margin(valid, ratio)))
    return figures


def measure(folder):
    figures = {}
    worst = {"first": [], "second": []}
    for side, (name, *_) in SIDES.items():
        frequency, vectors = read_sweep(os.path.join(folder, name))
        for stage, (phase, gain) in zip(("first", "second"), side_margins(frequency, vectors, side)):
            figures[f"pm_{stage}_{side}_deg"] = phase
            worst[stage].append((phase, gain))
    for stage, margins in worst.items():
        figures[f"pm_{stage}_deg"] = min(phase for phase, _ in margins)
        figures[f"gm_{stage}_db"] = min(gain for _, gain in margins)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
