"""Bit errors and bits checked from the controller nets that benches/testmode.sp writes with eprvcd."""

import math
from pathlib import Path

from waveform import BenchError, main

SIGNALS = ("clk", "done", "sout", "strobe")
COUNT_BITS = 8


def read_vcd(path):
    """{signal: [(time in s, value)]}, value being '0', '1' or 'x'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    words = path.read_text().split()
    scale = None
    codes = {}
    changes = {}
    time = None
    index = 0
    try:
        while index < len(words):
            word = words[index]
            if word == "$timescale":
                text = "".join(words[index + 1:words.index("$end", index)])
                units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
                number = text.rstrip("munpfs")
                scale = float(number) * units[text[len(number):]]
                index = words.index("$end", index) + 1
            elif word == "$var":
                code, name = words[index + 3], words[index + 4]
                codes[code] = name
                changes[name] = []
                index = words.index("$end", index) + 1
            elif word.startswith("$"):
                index = words.index("$end", index) + 1 if word not in ("$dumpvars", "$end") else index + 1
            elif word.startswith("#"):
                time = int(word[1:]) * scale
                index += 1
            else:
                value, code = word[0].lower(), word[1:]
                if code not in codes:
                    raise BenchError(f"{path}: unknown signal {code!r}")
                changes[codes[code]].append((0.0 if time is None else time, value if value in "01" else "x"))
                index += 1
    except (ValueError, IndexError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: unreadable near word {index} ({error})") from None
    for name in SIGNALS:
        if name not in changes:
            raise BenchError(f"{path} has no signal {name}")
    return changes


def rising_edges(changes):
    edges = []
    previous = "x"
    for time, value in changes:
        if value == "1" and previous == "0":
            edges.append(time)
        previous = value
    return edges


def value_before(changes, moment):
    value = "x"
    for time, new in changes:
        if time >= moment:
            break
        value = new
    return value


def measure(path):
    waves = read_vcd(path)
    if any(value == "x" for _, value in waves["strobe"][1:]):
        raise BenchError("strobe goes unknown during the run")
    strobes = len(rising_edges(waves["strobe"]))

    # the count leaves msb first, one bit a clock from the edge that raises done
    errors = math.nan
    done = rising_edges(waves["done"])
    if done:
        clocks = [edge for edge in rising_edges(waves["clk"]) if edge > done[0]][:COUNT_BITS]
        bits = [value_before(waves["sout"], edge) for edge in clocks]
        if len(bits) == COUNT_BITS and all(bit in "01" for bit in bits):
            errors = int("".join(bits), 2)
    return {"bit_errors": errors, "bits_checked": strobes // 2}


def from_folder(folder):
    return measure(Path(folder) / "testmode.vcd")


if __name__ == "__main__":
    main(from_folder)
