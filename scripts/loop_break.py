#!/usr/bin/env python3
"""Explicit loop break of the four amplifier OTAs by double injection, a check on the loop bench.

`loop_break.py netlist OUT` writes a copy of the receiver whose amplifiers have each OTA's two
output drains split from the output net by a zero-volt source vbreak_SIDE (driver side first)
and a current probe ibreak_SIDE into the output net. `loop_break.py` with no arguments measures
the sweeps that benches/loop_break.sp writes in $SIGNOFF_DIR.

With a voltage injection the voltage loop gain is Tv = -v(driver) / v(load), with a current
injection Ti = -i(driver) / i(load), and the return ratio is Middlebrook's
T = (Tv Ti - 1) / (Tv + Ti + 2).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from loop import gain_margin, phase_margin, read_sweep

ROOT = Path(__file__).resolve().parents[1]

# stage, output port, the two drains that drive it, and the core net on that port
BREAKS = {
    "a1p": ("amplifier1", "outp", ("xmc_p", "xmp_p"), "op1"),
    "a1n": ("amplifier1", "outn", ("xmc_n", "xmp_n"), "on1"),
    "a2p": ("amplifier2", "outp", ("xmc_p", "xmp_p"), "op2"),
    "a2n": ("amplifier2", "outn", ("xmc_n", "xmp_n"), "on2"),
}


def broken_amplifier(text, stage):
    """The stage's subcircuit renamed STAGE_break, with its OTA outputs split and probed."""
    lines = text.splitlines()
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", stage]:
            inside = True
            body.append(" ".join([".subckt", f"{stage}_break"] + words[2:]))
            continue
        if not inside:
            continue
        if words[:1] == [".ends"]:
            for side, (owner, net, _, _) in BREAKS.items():
                if owner == stage:
                    body.append(f"vbreak_{side} {net} {net}_ota dc 0 ac 0")
                    body.append(f"ibreak_{side} 0 {net} dc 0 ac 0")
            body.append(f".ends {stage}_break")
            return "\n".join(body) + "\n"
        for side, (owner, net, drains, _) in BREAKS.items():
            if owner == stage and words and words[0] in drains:
                if words[1] != net:
                    raise ValueError(f"{stage}: {words[0]} does not drain into {net}")
                words[1] = f"{net}_ota"
                line = " ".join(words)
        body.append(line)
    raise ValueError(f"no subcircuit {stage}")


def write_netlist(folder):
    """receiver_break: the receiver with the broken stages in its core."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = [f"* written by scripts/loop_break.py from cells/, do not edit\n"]
    for stage in ("amplifier1", "amplifier2"):
        parts.append(broken_amplifier((ROOT / "cells" / f"{stage}.spice").read_text(), stage))
    for name in ("core", "receiver"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        text = re.sub(r"^\.include .*$", "", text, flags=re.M)
        text = re.sub(r"\b(amplifier1|amplifier2|core|receiver)\b", r"\1_break", text)
        parts.append(text)
    (folder / "receiver_break.spice").write_text("\n".join(parts))


def return_ratio(driver_voltage, load_voltage, source_current):
    """T from the driver and load voltages of the voltage injection and, under the unit current
    injection, the current that ngspice gives for vbreak, which flows from the load side into the
    driver."""
    voltage_gain = -driver_voltage / load_voltage
    current_gain = source_current / (1 - source_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def measure(folder):
    folder = Path(folder)
    figures = {}
    for side, (_, net, _, core_net) in BREAKS.items():
        frequency, voltage = read_sweep(folder / f"break_{side}_v.dat")
        check, current = read_sweep(folder / f"break_{side}_i.dat")
        if len(check) != len(frequency) or np.any(check != frequency):
            raise ValueError(f"{side}: the two sweeps differ in frequency")
        driver = voltage[f"v(xrx.xcore.xa{side[1]}.{net}_ota)"]
        load = voltage[f"v(xrx.xcore.{core_net})"]
        source = current[f"i(v.xrx.xcore.xa{side[1]}.vbreak_{side})"]
        ratio = return_ratio(driver, load, source)
        figures[f"pm_{side}_deg"] = phase_margin(frequency, ratio)
        figures[f"gm_{side}_db"] = gain_margin(frequency, ratio)
    return figures


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "netlist":
            write_netlist(argv[2])
            return 0
        if len(argv) != 1:
            print("usage: loop_break.py [netlist OUT]", file=sys.stderr)
            return 2
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        figures = measure(folder)
    except (OSError, ValueError, KeyError) as error:
        print(f"loop_break.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
