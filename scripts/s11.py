#!/usr/bin/env python3
"""Worst input reflection of the match bench over the 2.4 GHz ISM band."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

BAND_LOW = 2.400e9
BAND_HIGH = 2.4835e9


def worst_s11_db(frequency, s11, low=BAND_LOW, high=BAND_HIGH):
    """Highest |S11| in dB from low to high, band edges interpolated on the complex S11."""
    frequency = np.asarray(frequency, dtype=float)
    s11 = np.asarray(s11, dtype=complex)
    if frequency.ndim != 1 or frequency.size != s11.size or frequency.size < 2:
        raise ValueError("frequency and S11 must be matching 1-d arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(s11)):
        raise ValueError("S11 data hold a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError(
            f"data cover {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz, "
            f"not the band {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    inside = (frequency >= low) & (frequency <= high)
    edges = np.array([low, high])
    edge_values = (np.interp(edges, frequency, s11.real)
                   + 1j * np.interp(edges, frequency, s11.imag))
    magnitude = np.concatenate([np.abs(s11[inside]), np.abs(edge_values)])
    return float(20 * np.log10(np.max(magnitude)))


def read_s11(path):
    network = skrf.Network(str(path))
    if network.nports < 1 or network.frequency.npoints < 2:
        raise ValueError(f"{path}: no S-parameter data")
    return network.f, network.s[:, 0, 0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("touchstone", nargs="?",
                        help="Touchstone file (default: match.s2p in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if args.touchstone:
        path = Path(args.touchstone)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("s11.py: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = Path(folder) / "match.s2p"
    if not path.is_file():
        print(f"s11.py: no such file: {path}", file=sys.stderr)
        return 2

    try:
        frequency, s11 = read_s11(path)
        worst = worst_s11_db(frequency, s11)
    except Exception as error:  # skrf raises several types on a garbled file
        print(f"s11.py: cannot read {path}: {error}", file=sys.stderr)
        return 2

    print(f"s11_worst_db = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
