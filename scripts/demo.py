"""Chips, latency and step over noise of the demo burst, and a picture of it."""

import argparse
import sys
from pathlib import Path

from receive import decode, measure
from waveform import BenchError, column, read_noise, read_table, report, run_folder

# the chips of runs/demo.sp
CHIPS = 4

DIFFERENTIAL = ("v(xrx.xcore.op2)", "v(xrx.xcore.on2)")
ENVELOPE = ("v(xrx.outp)", "v(xrx.xcore.outn)")


def record(folder):
    table = read_table(Path(folder) / "demo.dat")
    return {
        "time": column(table, "time"),
        "sent": column(table, "v(env)"),
        "dout": column(table, "v(dout)"),
        "envelope": column(table, ENVELOPE[0]) - column(table, ENVELOPE[1]),
        "differential": column(table, DIFFERENTIAL[0]) - column(table, DIFFERENTIAL[1]),
        "supply": column(table, "v(vdd)"),
        "current": column(table, "idd"),
    }


def from_folder(folder):
    waves = record(folder)
    figures = measure(waves["time"], waves["sent"], waves["dout"], waves["differential"], waves["supply"],
                      waves["current"], read_noise(folder), expected=CHIPS)
    _, _, sent, decoded, _ = decode(waves["time"], waves["sent"], waves["dout"], waves["supply"], expected=CHIPS)
    return waves, sent.astype(int), decoded.astype(int), figures


def plot(waves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    for axis, values, label in ((axes[0], waves["envelope"] * 1e3, "envelope (mV)"),
                                (axes[1], waves["differential"] * 1e3, "comparator input (mV)"),
                                (axes[2], waves["dout"], "dout (V)")):
        axis.fill_between(time, 0, 1, where=waves["sent"] > 0.5, transform=axis.get_xaxis_transform(),
                          color="0.9", lw=0)
        axis.plot(time, values, lw=0.7)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (us)", fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder of runs/demo.sp; none reads $SIGNOFF_DIR "
                        "and prints figures only")
    parser.add_argument("--plot", help="PNG of the envelope, the comparator input and dout")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder) if arguments.folder else run_folder()
        waves, sent, decoded, figures = from_folder(folder)
        if arguments.folder:
            print("sent chips     " + " ".join(str(chip) for chip in sent))
            print("decoded chips  " + " ".join(str(chip) for chip in decoded))
        report({name: figures[name] for name in ("chip_errors", "first_edge_ns", "step_mv", "noise_uv",
                                                 "step_over_noise")})
        if arguments.plot:
            plot(waves, arguments.plot)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
