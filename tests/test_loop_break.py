import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_break  # noqa: E402

SCRIPT = ROOT / "scripts" / "loop_break.py"
FREQUENCY = np.logspace(5, 9, 161)


def injections(y11, y12, y21, y22):
    """Driver voltage, load voltage and vbreak current of a two-port cut at the break, whose
    currents into the network are i1 = y11 v1 + y12 v2 (driver side) and i2 = y21 v1 + y22 v2."""
    a, b = y11 + y21, y12 + y22
    driver, load = -b / (a + b), a / (a + b)
    source = (y11 + y12) / (a + b)
    return driver, load, source


def one_pole_ota(frequency, gm=20e-6, output=1e-6, load=2e-6, cap=0.2e-12):
    s = 2j * np.pi * frequency
    return output + s * cap, gm, load


def test_unilateral_loop_is_exact():
    output, gm, load = one_pole_ota(FREQUENCY)
    driver, voltage, source = injections(output, gm, 0, load)
    ratio = loop_break.return_ratio(driver, voltage, source)
    assert np.allclose(ratio, gm / (output + load), rtol=1e-9)


def test_feedback_sign():
    output, gm, load = one_pole_ota(FREQUENCY)
    for sign in (1, -1):
        ratio = loop_break.return_ratio(*injections(output, sign * gm, 0, load))
        assert np.sign(ratio[0].real) == sign


def test_small_reverse_path_moves_little():
    output, gm, load = one_pole_ota(FREQUENCY)
    unilateral = loop_break.return_ratio(*injections(output, gm, 0, load))
    reverse = loop_break.return_ratio(*injections(output, gm, 0.001 * gm, load))
    assert np.allclose(reverse, unilateral, rtol=0.05)
    assert not np.allclose(reverse, unilateral, rtol=1e-4)


def write_case(folder, side, driver, load, source):
    stage = side[1]
    _, net, _, core_net = loop_break.BREAKS[side]
    names = ["frequency", f"v(xrx.xcore.xa{stage}.{net}_ota)", f"v(xrx.xcore.{core_net})"]
    with open(folder / f"break_{side}_v.dat", "w") as handle:
        handle.write(" ".join([names[0], names[1], names[1], names[2], names[2]]) + "\n")
        for row in zip(FREQUENCY, driver.real, driver.imag, load.real, load.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    name = f"i(v.xrx.xcore.xa{stage}.vbreak_{side})"
    with open(folder / f"break_{side}_i.dat", "w") as handle:
        handle.write(f"frequency {name} {name}\n")
        for row in zip(FREQUENCY, source.real, source.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_margins_of_each_ota(tmp_path):
    # a one-pole loop crossing at gm / (2 pi cap) has 90 degrees, a two-pole one less
    output, gm, load = one_pole_ota(FREQUENCY)
    second = 1 / (1 + 2j * np.pi * FREQUENCY / 30e6)
    for side in loop_break.BREAKS:
        transfer = gm * (second if side == "a2n" else 1)
        write_case(tmp_path, side, *injections(output, transfer, 0, load))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    crossing = np.sqrt((gm / (2 * np.pi * 0.2e-12)) ** 2 - (3e-6 / (2 * np.pi * 0.2e-12)) ** 2)
    expected = 180 - np.degrees(np.arctan(crossing / (3e-6 / (2 * np.pi * 0.2e-12))))
    assert figures["pm_a1p_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["pm_a2n_deg"] < figures["pm_a1p_deg"] - 5


def test_missing_sweep_fails(tmp_path):
    output, gm, load = one_pole_ota(FREQUENCY)
    write_case(tmp_path, "a1p", *injections(output, gm, 0, load))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_broken_netlist_splits_the_drains():
    text = (ROOT / "cells" / "amplifier1.spice").read_text()
    broken = loop_break.broken_amplifier(text, "amplifier1")
    assert ".subckt amplifier1_break" in broken
    assert "xmc_p outp_ota" in broken and "xmp_n outn_ota" in broken
    assert "vbreak_a1p outp outp_ota dc 0 ac 0" in broken
    assert broken.count("outp_ota") == 3


def test_broken_receiver_reaches_every_subcircuit(tmp_path):
    loop_break.write_netlist(tmp_path)
    text = (tmp_path / "receiver_break.spice").read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", text, flags=re.M))
    used = {[word for word in line.split() if "=" not in word][-1]
            for line in text.splitlines() if line.lower().startswith("x")}

    run = tomllib.loads((ROOT / "runs" / "loop_break.toml").read_text())
    receiver = tomllib.loads((ROOT / "signoff" / "trewur.toml").read_text())
    cells = set(receiver["library"]["cells"]) | {cell["name"] for cell in run.get("cell", [])}
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "cparasitic", "bondpad", "sg13g2_buf_1"}

    assert used - defined - cells - kit == set()
    for cell in cells - {"spiral"}:
        assert (ROOT / "cells" / f"{cell}.spice").exists()
