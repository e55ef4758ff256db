import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import noise_budget
from waveform import BenchError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "noise_budget.py"
CASE = ROOT / "tests" / "cases" / "noise_budget_small"

# shares of the typed-in case, in % of the noise power
SHARES = {
    "detector devices": 50.0,
    "detector loads": 10.0,
    "match and spiral": 2.0,
    "amplifier1 OTA devices": 10.0,
    "amplifier1 gate-resistor stacks": 20.0,
    "amplifier1 hold switches": 1.0,
    "amplifier2 OTA devices": 0.0,
    "amplifier2 gate-resistor stacks": 4.0,
    "amplifier2 hold switches": 0.0,
    "comparator": 2.0,
    "bias tree": 0.5,
    "injector": 0.0,
    "50 ohm port": 0.5,
    "other": 0.0,
}


def copy_case(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASE, folder)
    return folder


def run_script(*folders, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True,
                          env={**os.environ, **(environment or {})})


def test_recorded_case_shares():
    total, powers = noise_budget.from_folder(CASE)
    assert total == pytest.approx(4e-3)
    for name, share in SHARES.items():
        assert powers[name] / total ** 2 * 100 == pytest.approx(share, abs=1e-6), name


def test_device_totals_are_not_added():
    vectors = noise_budget.read_contributions(CASE / "noise_devices.txt")
    sources = dict(noise_budget.source_powers(vectors))
    assert "n.xrx.xcore.x23.nsg13_lv_nmos" not in sources
    assert "n.xrx.xcore.x27.nr1" not in sources
    assert sources["n.xrx.xcore.x27.nr1_body thermal noise"] == pytest.approx(0.8e-6)
    # both sources named flicker stay
    assert sum(1 for name, _ in vectors if name == "n.xrx.xcore.x23.nsg13_lv_nmos_flicker") == 2


def test_devices_by_name():
    top, subcircuits = noise_budget.read_netlist(CASE / "run.sp")
    leaves = noise_budget.flatten(top, subcircuits)
    assert noise_budget.device_of("n.xrx.xcore.x1.nsg13_lv_nmos_idid", leaves) == "xrx.xcore.x1"
    assert noise_budget.device_of("r.xrx.xl.rs_thermal", leaves) == "xrx.xl.rs"
    assert noise_budget.device_of("rport_thermal", leaves) == "rport"
    assert leaves["xrx.xcore.x43"] == ("sg13_lv_nmos", ["xrx_vbn1", "xrx_vbr", "xrx_xcore_xa1_rn_p3", "0"])
    with pytest.raises(BenchError):
        noise_budget.device_of("n.xrx.xcore.x999.nsg13_lv_nmos_idid", leaves)


@pytest.mark.parametrize("model, nets, group", [
    ("sg13_lv_nmos", ["outp", "rfg", "vss", "vss"], "detector devices"),
    ("sg13_lv_nmos", ["outn", "vbg", "vss", "vss"], "detector devices"),
    ("rppd", ["vdd", "outn", "vss"], "detector loads"),
    ("sg13_lv_pmos", ["xa2_rp_n3", "xa2_vrp", "on2", "vdd"], "amplifier2 gate-resistor stacks"),
    ("sg13_lv_nmos", ["xa1_gn_p", "vbr", "xa1_rn_p1", "vss"], "amplifier1 gate-resistor stacks"),
    ("sg13_lv_pmos", ["xa1_gp_p", "xa1_holdb", "op1", "vdd"], "amplifier1 hold switches"),
    ("sg13_lv_nmos", ["vbn2", "hold", "xa2_gn_n", "vss"], "amplifier2 hold switches"),
    ("sg13_lv_pmos", ["vdd", "xa1_gp_n", "on1", "vdd"], "amplifier1 OTA devices"),
    ("cap_cmim", ["xa1_gn_p", "outp"], "amplifier1 OTA devices"),
    ("sg13_lv_nmos", ["xcmp_da", "op2", "xcmp_sa", "vss"], "comparator"),
    ("sg13_lv_nmos", ["dout", "hold", "vss", "vss"], "comparator"),
    ("r", ["net_8_30", "0"], "other"),
])
def test_core_rule(model, nets, group):
    assert noise_budget.core_group(model, nets) == group


def test_device_of_two_blocks_fails():
    with pytest.raises(BenchError):
        noise_budget.core_group("sg13_lv_nmos", ["xa1_cn_p", "xa2_gn_p", "vss", "vss"])


def schematic_group(path):
    block, device = path.split(".")
    if block == "xdet":
        return "detector loads" if device.startswith("xr") else "detector devices"
    if block == "xcmp":
        return "comparator"
    amplifier = "amplifier" + block[-1]
    if device.startswith(("xrn", "xrp")):
        return f"{amplifier} gate-resistor stacks"
    if device.startswith(("xmh", "xks")):
        return f"{amplifier} hold switches"
    return f"{amplifier} OTA devices"


def test_net_rule_matches_the_schematic_names(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"schematic core\n.include {ROOT / 'cells' / 'receiver.spice'}\n.end\n")
    _, subcircuits = noise_budget.read_netlist(deck)
    core = noise_budget.flatten(subcircuits["core"][1], subcircuits)
    checked = 0
    for path, (model, nets) in core.items():
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"):
            assert noise_budget.core_group(model, nets) == schematic_group(path), path
            checked += 1
    assert checked == 2 * 34 + 4 + 24


def test_lost_source_breaks_the_sum(tmp_path):
    folder = copy_case(tmp_path)
    lines = (folder / "noise_devices.txt").read_text().splitlines()
    (folder / "noise_devices.txt").write_text("\n".join(line for line in lines if "x43" not in line) + "\n")
    with pytest.raises(BenchError, match="add up"):
        noise_budget.from_folder(folder)


def test_missing_and_garbled_inputs_fail(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "noise_devices.txt").unlink()
    with pytest.raises(BenchError):
        noise_budget.from_folder(folder)

    folder = copy_case(tmp_path / "garbled")
    text = (folder / "noise_devices.txt").read_text().replace("1.7888543820e-03", "1.78885x")
    (folder / "noise_devices.txt").write_text(text)
    with pytest.raises(BenchError):
        noise_budget.from_folder(folder)

    folder = copy_case(tmp_path / "no_deck")
    (folder / "run.sp").unlink()
    done = run_script(folder)
    assert done.returncode != 0
    assert "uV" not in done.stdout


def test_script_prints_table_and_figures(tmp_path):
    done = run_script(CASE)
    assert done.returncode == 0, done.stderr
    assert "4000.0 uV rms" in done.stdout
    assert "amplifier1 gate-resistor stacks      1788.9    20.00" in done.stdout
    assert "sum of the groups                    4000.0   100.00" in done.stdout

    done = run_script(environment={"SIGNOFF_DIR": str(CASE)})
    assert done.returncode == 0, done.stderr
    assert "detector_devices_pct = 50\n" in done.stdout
    assert "noise_uv = 4000\n" in done.stdout
