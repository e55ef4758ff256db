"""Bit errors of a test-mode run started before ready, with the times at which ready rose and the first chip was sampled."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from testmode import measure, read_vcd, rising_edges  # noqa: E402
from waveform import BenchError, main  # noqa: E402


def from_folder(folder):
    path = Path(folder) / "testmode.vcd"
    figures = measure(path)
    waves = read_vcd(path)
    if "ready_logic" not in waves:
        raise BenchError(f"{path} has no signal ready_logic")
    ready = rising_edges(waves["ready_logic"])
    strobes = rising_edges(waves["strobe"])
    if not ready or not strobes:
        raise BenchError("ready never rises or nothing is sampled")
    figures["ready_us"] = ready[0] * 1e6
    figures["first_sample_us"] = strobes[0] * 1e6
    return figures


if __name__ == "__main__":
    main(from_folder)
