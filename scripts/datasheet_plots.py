"""Draws the datasheet's plots from the folders of a sign-off run and of model bench runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveform import BenchError, column, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.6, 3.0)
DPI = 100


def figures_of(log):
    """The 'name = number' lines that a bench printed."""
    path = Path(log)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError(f"{path} holds no figures")
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def s11(spec, out):
    import skrf

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        network = skrf.Network(str(spec / "match" / corner / "match.s2p"))
        axes.plot(network.f / 1e9, network.s_db[:, 0, 0], color=COLOURS[corner], label=corner)
    axes.axvspan(2.4, 2.4835, color="0.9")
    axes.axhline(-8, color="0.4", lw=0.8, ls="--")
    axes.set_xlim(2.2, 2.7)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "s11.png")


def step_over_power(models, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = figures_of(models / "model" / corner / "command.log")
        powers = sorted(int(m.group(1)) for m in (re.fullmatch(r"step_model_(\d+)dbm_mv", name) for name in found) if m)
        if not powers:
            raise BenchError(f"the model run at {corner} printed no step over power")
        axes.semilogy([-p for p in powers], [found[f"step_model_{p}dbm_mv"] for p in powers],
                      color=COLOURS[corner], label=f"model, {corner}")
        compared = sorted(int(m.group(1)) for m in
                          (re.fullmatch(r"step_(\d+)dbm_transistors_mv", name) for name in found) if m)
        if not compared:
            raise BenchError(f"the model run at {corner} printed no transistor step")
        axes.semilogy([-p for p in compared], [found[f"step_{p}dbm_transistors_mv"] for p in compared], "o",
                      color=COLOURS[corner], mfc="none", label=f"transistors, {corner}")
    axes.set_xlabel("rf power at the port (dBm)")
    axes.set_ylabel("step at the comparator (mV)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "step_over_power.png")


def receive(spec, out):
    table = read_table(spec / "receive" / "tt" / "receive.dat")
    time = column(table, "time") * 1e6
    differential = (column(table, "v(xrx.xcore.op2)") - column(table, "v(xrx.xcore.on2)")) * 1e3
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(5.6, 4.2), sharex=True)
    top.plot(time, column(table, "v(env)"), color="0.3")
    top.set_ylabel("rf on")
    middle.plot(time, differential - np.mean(differential[time < 0.3]), color="tab:blue")
    middle.set_ylabel("comparator\ninput (mV)")
    bottom.plot(time, column(table, "v(dout)"), color="tab:red")
    bottom.set_ylabel("dout (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    save(figure, out / "receive.png")


def trips(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for offset, corner in enumerate(("tt", "ss_cold")):
        samples = sorted((spec / "trip").glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
        if len(samples) != 30:
            raise BenchError(f"{len(samples)} trip samples at {corner}, where 30 are run")
        values = [figures_of(sample / "post.log") for sample in samples]
        seeds = np.arange(1, 31) + 31 * offset
        axes.plot(seeds, [v["trip_mv"] for v in values], "o", ms=3, color=COLOURS[corner], label=f"trip, {corner}")
        axes.plot(seeds, [v["half_step_mv"] for v in values], "_", color=COLOURS[corner], label=f"half step, {corner}")
        axes.plot(seeds, [3e-3 * v["noise_uv"] for v in values], "x", ms=3, color=COLOURS[corner],
                  label=f"3 x rms noise, {corner}")
    axes.set_xlabel("seed (tt 1 to 30, ss_cold 1 to 30)")
    axes.set_xticks([])
    axes.set_ylabel("at the comparator input (mV)")
    axes.set_ylim(0, 125)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, out / "trips.png")


def startup(spec, out):
    table = read_table(spec / "startup" / "tt" / "startup_ramp1ms.dat")
    time = column(table, "time") * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 3.6), sharex=True)
    top.plot(time, column(table, "v(vdd)"), color="0.3", label="vdd")
    top.plot(time, column(table, "v(ready)"), color="tab:green", label="ready")
    top.plot(time, column(table, "v(dout)"), color="tab:red", label="dout")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    bottom.plot(time, column(table, "v(xrx.xcore.op2)"), color="tab:blue", label="op2")
    bottom.plot(time, column(table, "v(xrx.xcore.on2)"), color="tab:orange", label="on2")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, out / "startup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a run of signoff/trewur.toml")
    parser.add_argument("models", help="spec folder of model bench runs at the three corners")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args()
    spec, models, out = Path(arguments.spec), Path(arguments.models), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        s11(spec, out)
        step_over_power(models, out)
        receive(spec, out)
        trips(spec, out)
        startup(spec, out)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
