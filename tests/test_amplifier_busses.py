import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# the kit's pcells load only in the layout python, so the stage is built there
PROBE = """
import sys
sys.path.insert(0, {layout!r})
import amplifier

stage = amplifier.Stage("probe")
stage.middle = 32.0
stage.band("b1", 10.0, [("gn_p", "gn_n"), "vrp", "hold", "holdb"])
for net, x in {busses!r}:
    side = "left" if x < stage.middle else "right"
    stage.bus(net, side, x)
for net, x in (("gn_p", 5.0), ("gn_n", 59.0), ("vrp", 20.0), ("hold", 25.0), ("holdb", 40.0)):
    stage.tracks[("b1", net)]["x"].append(x)
stage.settle()
"""


def settle(busses):
    if shutil.which(PYTHON_EXE) is None:
        pytest.skip(f"no layout python at {PYTHON_EXE}")
    script = PROBE.format(layout=str(ROOT / "layout"), busses=busses)
    return subprocess.run([PYTHON_EXE, "-c", script], capture_output=True, text=True, timeout=120)


def test_mirrored_busses_are_drawn():
    result = settle([("gn_p", 9.5), ("gn_n", 54.5), ("vrp", 5.5), ("vrp", 58.5)])
    assert result.returncode == 0, result.stderr


def test_bus_off_its_mirror_is_refused():
    result = settle([("gn_p", 9.5), ("gn_n", 54.45), ("vrp", 5.5), ("vrp", 58.5)])
    assert result.returncode != 0
    assert "bus gn_p at x=9.5 needs gn_n at x=54.5" in result.stderr


def test_shared_bus_on_one_side_is_refused():
    result = settle([("gn_p", 9.5), ("gn_n", 54.5), ("vrp", 5.5)])
    assert result.returncode != 0
    assert "bus vrp at x=5.5 needs vrp at x=58.5, found none" in result.stderr


def test_hold_pair_straddles_the_centre_line():
    assert settle([("hold", 31.6), ("holdb", 32.4)]).returncode == 0
    result = settle([("hold", 31.6), ("holdb", 32.5)])
    assert result.returncode != 0
    assert "bus hold at x=31.6 needs holdb at x=32.4" in result.stderr
