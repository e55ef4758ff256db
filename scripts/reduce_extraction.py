"""Magic's extraction of the core with parallel fingers merged back into one device, as the schematic has them.

Magic writes each finger of a multi-finger transistor as a device of its own and keeps the shorted dummies and
the dummy capacitors with both plates on vss. The benches spend most of their time evaluating transistors, so
the fingers are merged (widths, junction areas and perimeters summed, ng counted) and the devices whose
terminals all sit on one net are dropped. Every wiring capacitance and every other line is kept as written.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with each continuation joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r}")
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def reduce(text, cell):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise NetlistError(f"no single subcircuit {cell}")
    start = starts[0]
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {cell} has no end")

    groups = OrderedDict()
    kept = []
    dropped = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            kept.append(line)
            continue
        if words[0][0].lower() == "x" and len(words) > 5 and words[5] in MOS:
            drain, gate, source, body = words[1:5]
            values = parameters(words[6:])
            # a shorted dummy goes; the fingers of a gate capacitor merge like any others
            shorted = drain == source
            if shorted and gate == drain:
                dropped += 1
                continue
            for name in ("w", "l", "ad", "as", "pd", "ps"):
                if name not in values:
                    raise NetlistError(f"{words[0]} has no {name}")
            key = (words[5], frozenset((drain, source)), gate, body, number(values["l"]))
            group = groups.setdefault(key, {"name": words[0], "drain": drain, "source": source, "width": 0.0,
                                            "fingers": 0, "area": {}, "perimeter": {}, "length": values["l"]})
            fingers = int(round(number(values.get("ng", "1"))))
            group["width"] += number(values["w"])
            group["fingers"] += fingers
            # junctions are summed by net, since magic turns every other finger round; a gate capacitor's
            # two junctions share one net, so there they are summed by side
            for side, net, area, perimeter in ((False, drain, values["ad"], values["pd"]),
                                               (True, source, values["as"], values["ps"])):
                slot = (net, side) if shorted else net
                group["area"][slot] = group["area"].get(slot, 0.0) + number(area)
                group["perimeter"][slot] = group["perimeter"].get(slot, 0.0) + number(perimeter)
            kept.append(key)
            continue
        if words[0][0].lower() == "x" and len(words) > 3 and words[3] == "cap_cmim" and words[1] == words[2]:
            dropped += 1
            continue
        kept.append(line)

    body = []
    written = set()
    for item in kept:
        if isinstance(item, str):
            body.append(item)
            continue
        if item in written:
            continue
        written.add(item)
        group = groups[item]
        kind, _, gate, bulk, _ = item
        drain, source = group["drain"], group["source"]
        if drain == source:
            drain, source = (drain, False), (source, True)
        names = group["drain"], group["source"]
        body.append(f"{group['name']} {names[0]} {gate} {names[1]} {bulk} {kind} w={group['width'] * 1e6:.6g}u "
                    f"l={group['length']} ng={group['fingers']} ad={group['area'][drain] * 1e12:.6g}p "
                    f"as={group['area'][source] * 1e12:.6g}p pd={group['perimeter'][drain] * 1e6:.6g}u "
                    f"ps={group['perimeter'][source] * 1e6:.6g}u pre_layout=0")
    merged = sum(1 for item in kept if not isinstance(item, str)) - len(written)
    header = [f"* {cell}: Magic's extraction with {merged} parallel fingers merged and {dropped} "
              f"shorted dummies dropped by scripts/reduce_extraction.py"]
    out = lines[:start] + header + [lines[start]] + body + lines[end:]
    return "\n".join(out) + "\n", merged, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)
    try:
        text = Path(args.extracted).read_text()
        reduced, merged, dropped = reduce(text, args.cell)
    except (OSError, NetlistError) as error:
        print(f"reduce_extraction.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(reduced)
    print(f"{args.cell}: {merged} fingers merged, {dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
