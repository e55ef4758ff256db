import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LAYER = {"Activ": 1, "pSD": 14, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30,
         "Metal4": 50, "Metal5": 67, "TopMetal2": 134}

# metal, width and run that must be exceeded, space, and the width of the neighbouring line
WIDE = [
    ("Metal1", 0.30, 1.0, 0.22, 0.16),
    ("Metal2", 0.39, 1.0, 0.24, 0.20),
    ("Metal3", 0.39, 1.0, 0.24, 0.20),
    ("Metal4", 0.39, 1.0, 0.24, 0.20),
    ("Metal5", 0.39, 1.0, 0.24, 0.20),
    ("Metal1", 10.0, 10.0, 0.60, 0.16),
    ("Metal2", 10.0, 10.0, 0.60, 0.20),
    ("Metal3", 10.0, 10.0, 0.60, 0.20),
    ("Metal4", 10.0, 10.0, 0.60, 0.20),
    ("Metal5", 10.0, 10.0, 0.60, 0.20),
    ("TopMetal2", 5.0, 50.0, 5.0, 2.0),
]
WIDE_IDS = [f"{metal}-{width}" for metal, width, *_ in WIDE]
SIDES = ["wide-left", "wide-right", "wide-below", "wide-above"]
STEP = 0.01


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(LAYER[name], 0)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(path):
    layout, top = rules.load(str(path))
    wide = rules.wide_violations(layout, top)
    return rules.tie_violations(layout, top).count(), sum(shapes.count() for _, _, shapes in wide)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


# latch-up ties

def nplus_and_tie(gap, direction):
    """A 0.3 um N+ square at the origin and a 1 um tie at gap um from it along direction."""
    nplus = ("Activ", 0, 0, 0.3, 0.3)
    dx, dy = direction
    x = 0.3 + gap if dx > 0 else -gap - 1 if dx < 0 else -0.35
    y = 0.3 + gap if dy > 0 else -gap - 1 if dy < 0 else -0.35
    return [nplus, ("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


@pytest.mark.parametrize("direction", [(1, 0), (-1, 0), (0, 1), (0, -1)])
@pytest.mark.parametrize("gap, violations", [(19.0, 0), (21.0, 1)])
def test_tie_distance(tmp_path, direction, gap, violations):
    path = write(tmp_path / "tie.gds", nplus_and_tie(gap, direction))
    assert check(path) == (violations, 0)


@pytest.mark.parametrize("offset, violations", [(13.4, 0), (14.5, 1)])
def test_tie_reach_is_round(tmp_path, offset, violations):
    # a diagonal tie at 19.4 um from the far corner passes and one at 20.5 um from the near corner
    # fails, which a square reach would accept
    corner = 0.3 + offset
    boxes = [("Activ", 0, 0, 0.3, 0.3), ("Activ", corner, corner, corner + 1, corner + 1),
             ("pSD", corner, corner, corner + 1, corner + 1)]
    path = write(tmp_path / "diagonal.gds", boxes)
    assert check(path) == (violations, 0)


def test_far_end_of_long_nplus_fails(tmp_path):
    boxes = [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1), ("Activ", 6, 0, 31, 1)]
    path = write(tmp_path / "long.gds", boxes)
    assert check(path) == (1, 0)


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = nplus_and_tie(5.0, (1, 0)) + [("NWell", 5, -2, 12, 5)]
    path = write(tmp_path / "welltie.gds", boxes)
    assert check(path) == (1, 0)


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    boxes = [("Activ", 0, 0, 2, 2), ("NWell", -1, -1, 3, 3)]
    path = write(tmp_path / "ntap.gds", boxes)
    assert check(path) == (0, 0)


# wide-line spacing

def line_pair(metal, width, run_length, gap, narrow, side, overhang=0.0):
    """A wide line and a narrow one beside it over run_length, the wide line longer by overhang at each end."""
    start, end = -overhang, run_length + overhang
    if side in ("wide-left", "wide-right"):
        wide = (metal, 0, start, width, end)
        if side == "wide-left":
            other = (metal, width + gap, 0, width + gap + narrow, run_length)
        else:
            other = (metal, -gap - narrow, 0, -gap, run_length)
    else:
        wide = (metal, start, 0, end, width)
        if side == "wide-below":
            other = (metal, 0, width + gap, run_length, width + gap + narrow)
        else:
            other = (metal, 0, -gap - narrow, run_length, -gap)
    return [wide, other]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("metal, width, run_length, space, narrow", WIDE, ids=WIDE_IDS)
def test_space_at_limit_passes(tmp_path, metal, width, run_length, space, narrow, side):
    boxes = line_pair(metal, width + STEP, run_length + STEP, space, narrow, side)
    assert check(write(tmp_path / "pair.gds", boxes)) == (0, 0)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("metal, width, run_length, space, narrow", WIDE, ids=WIDE_IDS)
def test_space_below_limit_fails(tmp_path, metal, width, run_length, space, narrow, side):
    boxes = line_pair(metal, width + STEP, run_length + STEP, space - STEP, narrow, side)
    assert check(write(tmp_path / "pair.gds", boxes)) == (0, 1)


@pytest.mark.parametrize("side", ["wide-left", "wide-below"])
@pytest.mark.parametrize("metal, width, run_length, space, narrow", WIDE, ids=WIDE_IDS)
def test_line_at_width_limit_is_not_wide(tmp_path, metal, width, run_length, space, narrow, side):
    boxes = line_pair(metal, width, run_length + STEP, space - STEP, narrow, side)
    assert check(write(tmp_path / "pair.gds", boxes)) == (0, 0)


@pytest.mark.parametrize("side", ["wide-right", "wide-above"])
@pytest.mark.parametrize("metal, width, run_length, space, narrow", WIDE, ids=WIDE_IDS)
def test_run_at_limit_is_not_long(tmp_path, metal, width, run_length, space, narrow, side):
    # the wide line runs on past the narrow one, so that it stays wide however short the run
    boxes = line_pair(metal, width + STEP, run_length, space - STEP, narrow, side, overhang=width)
    assert check(write(tmp_path / "pair.gds", boxes)) == (0, 0)


# command line

def test_clean_layout_exits_zero(tmp_path):
    path = write(tmp_path / "clean.gds", nplus_and_tie(19.0, (1, 0)))
    result = run(path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["LU.b: 0 violations", "wide-line spacing: 0 violations"]


def test_violation_exits_nonzero(tmp_path):
    boxes = nplus_and_tie(21.0, (1, 0)) + line_pair("Metal2", 0.4, 1.1, 0.23, 0.2, "wide-left")
    result = run(write(tmp_path / "dirty.gds", boxes))
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("LU.b: 1 violations")
    assert lines[1].startswith("wide-line spacing: 1 violations")


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode not in (0, 1)
    assert "no such file" in result.stderr


# a stream file cut off inside its first structure header
TRUNCATED = bytes.fromhex(
    "000600020258001c010207ea000c0019000d003b001c07ea000c0019000d003b"
    "001c00080206"
    "4c494200001403053e4189374bc6a7f03944b82fa09b5a54001c050207ea000c"
    "0019000d003b001c07ea000c001900")


@pytest.mark.parametrize("kind", ["truncated", "garbled"])
def test_unreadable_layout_fails(tmp_path, kind):
    path = tmp_path / f"{kind}.gds"
    if kind == "truncated":
        path.write_bytes(TRUNCATED)
    else:
        path.write_text("not a stream file\n")
    result = run(path)
    assert result.returncode not in (0, 1)
    assert "unreadable" in result.stderr
