"""Noise power at the comparator input by device group, from a .noise run with one point a summary."""

import argparse
import math
import sys
from pathlib import Path

from reduce_extraction import logical_lines
from waveform import BenchError, read_noise, report, run_folder

RECEIVER = "xrx"
CORE = "xrx.xcore"
BLOCKS = ("xa1", "xa2", "xcmp", "xdet")
PRIMITIVES = "rcbelfghvidqjmnko"
TWO_NODES = "rclbvifhd"

# rows in the order printed, each with the figure name the post script prints
GROUPS = [
    ("detector devices", "detector_devices"),
    ("detector loads", "detector_loads"),
    ("match and spiral", "match_spiral"),
    ("amplifier1 OTA devices", "amplifier1_ota"),
    ("amplifier1 gate-resistor stacks", "amplifier1_stacks"),
    ("amplifier1 hold switches", "amplifier1_hold"),
    ("amplifier2 OTA devices", "amplifier2_ota"),
    ("amplifier2 gate-resistor stacks", "amplifier2_stacks"),
    ("amplifier2 hold switches", "amplifier2_hold"),
    ("comparator", "comparator"),
    ("bias tree", "bias_tree"),
    ("injector", "injector"),
    ("50 ohm port", "port"),
    ("other", "other"),
]
NAMES = [name for name, _ in GROUPS]

# the groups must add up to the run's total within this share of its power
CLOSURE = 1e-3


# netlist

def statements(text):
    """Lines without comments and blanks, with each continuation joined to the line before it."""
    kept = [line.strip() for line in text.splitlines() if line.strip() and not line.strip().startswith("*")]
    return logical_lines("\n".join(kept))


def element(words):
    """(name, nets, model) of one element line, in lower case."""
    name = words[0].lower()
    kind = name[0]
    if kind == "x":
        plain = []
        for word in words[1:]:
            if "=" in word:
                break
            plain.append(word.lower())
        if not plain:
            raise BenchError(f"instance {name} names no subcircuit")
        return name, plain[:-1], plain[-1]
    if kind not in PRIMITIVES:
        raise BenchError(f"unknown element {name}")
    count = 2 if kind in TWO_NODES else 4
    if len(words) < count + 1:
        raise BenchError(f"element {name} has too few nodes")
    return name, [word.lower() for word in words[1:count + 1]], kind


def read_netlist(path, subcircuits=None, top=None):
    """Top-level elements and {subcircuit: (ports, elements)} of a deck and the files it includes.
    The first line of the deck itself is its title."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    subcircuits = {} if subcircuits is None else subcircuits
    deck = top is None
    top = [] if top is None else top
    text = path.read_text(errors="replace")
    if deck:
        text = text.partition("\n")[2]
    lines = statements(text)
    current = None
    control = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".include":
            if len(words) < 2:
                raise BenchError(f"{path}: .include names no file")
            read_netlist(path.parent / words[1].strip("\"'"), subcircuits, top)
        elif keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{path}: nested .subckt {words[1]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{path}: .ends outside a subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("."):
            continue
        else:
            (current[2] if current else top).append(element(words))
    if current is not None:
        raise BenchError(f"{path}: subcircuit {current[0]} has no .ends")
    return top, subcircuits


def flatten(elements, subcircuits, path="", nets=None, prefix=""):
    """{path: (model, nets)} of every leaf device below elements. Nets are named from the first level,
    an inner net of instance x1 as x1_n, as Magic names them in a flat extraction."""
    nets = nets or {}
    leaves = {}
    for name, terminals, model in elements:
        here = f"{path}.{name}" if path else name
        outer = [nets.get(net, net if net == "0" else prefix + net) for net in terminals]
        if name[0] == "x" and model in subcircuits:
            ports, inner = subcircuits[model]
            if len(ports) != len(outer):
                raise BenchError(f"{here} has {len(outer)} nodes where {model} has {len(ports)} ports")
            leaves.update(flatten(inner, subcircuits, here, dict(zip(ports, outer)), f"{prefix}{name}_"))
        else:
            leaves[here] = (model, outer)
    return leaves


# grouping

def amplifier_group(block, model, nets):
    """A stack device has its drain or source inside a stack, a hold switch has hold or holdb on its gate,
    and the OTA devices are the rest, with their cascode and gate bias and the capacitors."""
    amplifier = "amplifier" + block[-1]
    mos = model.startswith("sg13_")
    ends, gate = ((nets[0], nets[2]), nets[1]) if mos else (nets[:2], None)
    if any(net.startswith((f"{block}_rn_", f"{block}_rp_")) for net in ends):
        return f"{amplifier} gate-resistor stacks"
    if gate in ("hold", f"{block}_holdb"):
        return f"{amplifier} hold switches"
    return f"{amplifier} OTA devices"


def core_group(model, nets):
    """Group of a core device from its nets, named as in the core's schematic."""
    owners = {block for block in BLOCKS for net in nets if net.startswith(block + "_")}
    if len(owners) > 1:
        raise BenchError(f"a {model} joins the nets of {sorted(owners)}")
    owner = owners.pop() if owners else None
    if owner in ("xa1", "xa2"):
        return amplifier_group(owner, model, nets)
    if owner == "xcmp" or "dout" in nets:
        return "comparator"
    if model == "rppd" and {"outp", "outn"} & set(nets[:2]):
        return "detector loads"
    if model.startswith("sg13_") and nets[0] in ("outp", "outn") and nets[1] in ("rfg", "vbg"):
        return "detector devices"
    return "other"


def group_of(path, core):
    if path.startswith(CORE + "."):
        inner = path[len(CORE) + 1:]
        if inner not in core:
            raise BenchError(f"{path} is not in the core's netlist")
        return core_group(*core[inner])
    for block, group in (("xl", "match and spiral"), ("xmatch", "match and spiral"), ("xbias", "bias tree"),
                         ("xinj", "injector")):
        if path.startswith(f"{RECEIVER}.{block}."):
            return group
    if path == "rport":
        return "50 ohm port"
    return "other"


# noise

def read_contributions(path):
    """[(vector, V rms)] of the onoise vectors of the noise2 plot, as ngspice's print wrote them one
    'name = value' a line. A name can come twice (the PSP model has two sources named flicker)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    vectors = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip().lower()
        if not equals:
            raise BenchError(f"{path}: unreadable line {line!r}")
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: {line!r} is no number") from None
        if not math.isfinite(number) or number < 0:
            raise BenchError(f"{path}: {line!r} is no noise")
        if name.startswith("onoise_total_"):
            vectors.append((name[len("onoise_total_"):], number))
    if not vectors:
        raise BenchError(f"{path} holds no noise by device")
    return vectors


def source_powers(vectors):
    """[(ngspice's name of a source, V^2)]. Each device has a vector of its own total, NAME, beside one
    for each of its sources, NAME_SOURCE. Only the sources are summed, because ngspice 45 writes an OSDI
    device's total from a slot that it shares with the input noise of the device's first source."""
    names = {name for name, _ in vectors}
    totals = set()
    for name in names:
        stem = name
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in names:
                totals.add(stem)
    return [(name, value ** 2) for name, value in vectors if name not in totals]


def device_of(source, leaves):
    """The leaf device that a noise source belongs to. ngspice names a device inside a subcircuit as
    its first letter, a dot, and the instance path (n.xrx.xcore.x23.nsg13_lv_nmos), and a source as
    the device's name, an underscore and the source's own name."""
    path = source[2:] if len(source) > 2 and source[1] == "." else source
    best = None
    for leaf in leaves:
        if path == leaf or path.startswith((leaf + ".", leaf + "_")):
            if best is None or len(leaf) > len(best):
                best = leaf
    if best is None:
        raise BenchError(f"no device of the netlist makes the noise {source}")
    return best


def budget(vectors, leaves, core):
    """{group: noise power in V^2}."""
    powers = dict.fromkeys(NAMES, 0.0)
    for source, power in source_powers(vectors):
        powers[group_of(device_of(source, leaves), core)] += power
    return powers


def from_folder(folder):
    folder = Path(folder)
    deck = folder / "run.sp"
    top, subcircuits = read_netlist(deck)
    if "core" not in subcircuits:
        raise BenchError(f"{deck} defines no subcircuit core")
    leaves = flatten(top, subcircuits)
    core = flatten(subcircuits["core"][1], subcircuits)
    total = read_noise(folder)
    powers = budget(read_contributions(folder / "noise_devices.txt"), leaves, core)
    summed = sum(powers.values())
    if abs(summed - total ** 2) > CLOSURE * total ** 2:
        raise BenchError(f"the groups add up to {math.sqrt(summed) * 1e6:.1f} uV rms, "
                         f"where the run's total is {total * 1e6:.1f} uV rms")
    return total, powers


def figures(total, powers):
    values = {"noise_uv": total * 1e6}
    for name, figure in GROUPS:
        values[f"{figure}_pct"] = powers[name] / total ** 2 * 100
    return values


def table(label, total, powers):
    lines = [f"{label}: {total * 1e6:.1f} uV rms at the comparator input, 10 kHz to 2 MHz",
             f"{'group':34s} {'uV rms':>8s} {'power %':>8s}"]
    for name in NAMES:
        lines.append(f"{name:34s} {math.sqrt(powers[name]) * 1e6:8.1f} {powers[name] / total ** 2 * 100:8.2f}")
    summed = sum(powers.values())
    lines.append(f"{'sum of the groups':34s} {math.sqrt(summed) * 1e6:8.1f} {summed / total ** 2 * 100:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", help="run folders of runs/noise_budget.sp; none reads $SIGNOFF_DIR "
                        "and prints figures")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.folders:
            report(figures(*from_folder(run_folder())))
            return 0
        for index, folder in enumerate(arguments.folders):
            if index:
                print()
            print(table(Path(folder).name, *from_folder(folder)))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
