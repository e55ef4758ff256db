"""Wiring capacitance of the core's matched net pairs, read from the extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

# pairs that must extract alike, each within LIMIT of their mean
PAIRS = [
    ("outp", "outn"),
    ("op1", "on1"),
    ("op2", "on2"),
    ("xa1_gn_p", "xa1_gn_n"),
    ("xa1_gp_p", "xa1_gp_n"),
    ("xa2_gn_p", "xa2_gn_n"),
    ("xa2_gp_p", "xa2_gp_n"),
    ("xcmp_da", "xcmp_db"),
]
LIMIT = 0.05
AGGRESSOR = "hold"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def wiring(text):
    """{(net, net): farads} of the extraction's wiring capacitors, the Cw elements."""
    couplings = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) < 4:
            raise NetlistError(f"unreadable capacitor: {line}")
        key = tuple(sorted((words[1].lower(), words[2].lower())))
        couplings[key] = couplings.get(key, 0.0) + farads(words[3])
    if not couplings:
        raise NetlistError("no wiring capacitors (Cw elements)")
    return couplings


def totals(couplings):
    nets = {}
    for (first, second), value in couplings.items():
        for net in {first, second}:
            nets[net] = nets.get(net, 0.0) + value
    return nets


def table(text):
    """Rows of (first, second, fF, fF, relative difference, hold to first in fF, hold to second in fF)."""
    couplings = wiring(text)
    nets = totals(couplings)
    rows = []
    for first, second in PAIRS:
        missing = [net for net in (first, second) if net not in nets]
        if missing:
            raise NetlistError(f"net {', '.join(missing)} has no wiring capacitance")
        a, b = nets[first], nets[second]
        hold = [couplings.get(tuple(sorted((AGGRESSOR, net))), 0.0) for net in (first, second)]
        rows.append((first, second, a * 1e15, b * 1e15, abs(a - b) / ((a + b) / 2), hold[0] * 1e15, hold[1] * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        rows = table(Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"pair_table.py: {error}", file=sys.stderr)
        return 1

    print(f"{'pair':<22} {'first fF':>9} {'second fF':>9} {'diff %':>7} {'hold fF':>15}")
    for first, second, a, b, difference, hold_a, hold_b in rows:
        flag = "" if difference <= LIMIT else "  over 5%"
        print(f"{first + '/' + second:<22} {a:9.2f} {b:9.2f} {difference * 100:7.2f} "
              f"{hold_a:7.2f} {hold_b:7.2f}{flag}")
    over = [f"{row[0]}/{row[1]}" for row in rows if row[4] > LIMIT]
    print(f"pairs over 5%: {len(over)}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
