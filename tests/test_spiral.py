import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "spiral" / "generate.py"
CONFIG = ROOT / "spiral" / "spiral.toml"

sys.path.insert(0, str(ROOT / "spiral"))
import generate  # noqa: E402

# pi model of 2.627 nH, 12.95 ohm and 46.24 fF at port 1, with an estimated resonance
# of 14.44 GHz ("Spiral Inductor Design", section Simulating Spiral Inductors)
PI_L = 2.627e-9
PI_R = 12.95
PI_C = 46.24e-15
PI_RESONANCE = 14.44e9


def pi_model(resistance=0.0, cp=0.0):
    # the shunt at each port is cox / 2 with the substrate shorted
    return {"L": PI_L, "Rs": resistance, "Cp": cp, "Cox": 2 * (PI_C - cp),
            "Rsub": 0.0, "Csub": 0.0, "tc1": 0.0, "frequency": 10e9}


def generate_to(path, config=CONFIG):
    return subprocess.run([sys.executable, str(GENERATOR), str(config), "-o", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


# pi model

def test_pi_model_resonates_at_14_44_ghz():
    assert generate.self_resonance(pi_model()) == pytest.approx(PI_RESONANCE, rel=1e-3)


def test_pi_model_capacitance_may_sit_across_or_to_ground():
    # with port 2 grounded cp and cox / 2 are both across the inductor's port
    across = generate.self_resonance(pi_model(cp=20e-15))
    assert across == pytest.approx(PI_RESONANCE, rel=1e-3)


def test_pi_model_loss_lowers_resonance_slightly():
    lossy = generate.self_resonance(pi_model(resistance=PI_R))
    expected = PI_RESONANCE * math.sqrt(1 - PI_R**2 * PI_C / PI_L)
    assert lossy == pytest.approx(expected, rel=2e-3)
    assert lossy < PI_RESONANCE


def test_pi_model_netlist_resonates_in_ngspice(tmp_path):
    values = pi_model()
    values["Rsub"] = 1e-3
    report = {"q": 0.0, "srf": PI_RESONANCE}
    model = generate.netlist(values, report, "pi model")
    deck = tmp_path / "pi.sp"
    deck.write_text(
        "pi model resonance\n" + model +
        "xl p1 0 0 spiral\n"
        "iin 0 p1 dc 0 ac 1\n"
        ".control\nac lin 2001 10G 20G\n"
        "let reactance = imag(v(p1))\n"
        "meas ac resonance when reactance=0 fall=1\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path)
    lines = [line for line in result.stdout.splitlines() if line.startswith("resonance")]
    assert len(lines) == 1, result.stdout + result.stderr
    resonance = float(lines[0].split("=")[1].split()[0])
    assert resonance == pytest.approx(PI_RESONANCE, rel=2e-3)


# quality factor

def test_q_of_a_plain_series_inductor():
    values = {"L": 8e-9, "Rs": 2 * math.pi * 2.45e9 * 8e-9 / 8, "Cp": 0.0, "Cox": 0.0,
              "Rsub": 1.0, "Csub": 0.0}
    assert generate.quality(values, 2.45e9) == pytest.approx(8.0, rel=1e-9)


# extraction from -Y12

@pytest.mark.parametrize("values", [
    {"L": PI_L, "Rs": PI_R, "Cp": 5e-15, "Cox": 90e-15, "Rsub": 245.0, "Csub": 10e-15},
    "configured",
])
def test_fit_recovers_rs_and_l(values):
    if values == "configured":
        values = generate.elements(generate.read_config(CONFIG))
    frequency = np.linspace(1e9, 6e9, 11)
    y12 = generate.admittance(values, frequency)[:, 0, 1]
    fit = generate.fit_series(frequency, y12)
    assert fit["Rs"] == pytest.approx(values["Rs"], rel=1e-6)
    assert fit["L"] == pytest.approx(values["L"], rel=1e-6)
    assert fit["Cp"] == pytest.approx(values["Cp"], rel=1e-4)


def test_fit_sees_a_wrong_sign():
    values = generate.elements(generate.read_config(CONFIG))
    frequency = np.linspace(1e9, 6e9, 11)
    y12 = generate.admittance(values, frequency)[:, 0, 1]
    fit = generate.fit_series(frequency, -y12)
    assert fit["L"] < 0 or fit["Rs"] < 0


# the configured spiral

def test_configured_spiral_meets_its_targets():
    values = generate.elements(generate.read_config(CONFIG))
    assert 6e-9 <= values["L"] <= 8e-9
    assert generate.quality(values, 2.45e9) == pytest.approx(8.0, abs=0.25)
    assert generate.self_resonance(values) > 7e9
    # spiral share of the shunt at rfg
    assert values["Cox"] / 2 + values["Cp"] < 65e-15


def test_inductance_matches_the_expression():
    config = generate.read_config(CONFIG)
    shape = generate.geometry(config)
    outer, inner, turns = shape["outer"], shape["inner"], shape["turns"]
    psi = (outer - inner) / (outer + inner)
    expected = 1.17 * 4e-7 * math.pi * turns**2 * (outer + inner) / (1 + 2.75 * psi)
    assert generate.elements(config)["L"] == pytest.approx(expected, rel=1e-12)


def test_committed_model_is_rebuilt_exactly(tmp_path):
    result = generate_to(tmp_path / "spiral.spice")
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "spiral" / "spiral.spice").read_bytes()
    assert (tmp_path / "spiral.spice").read_bytes() == committed


def test_netlist_carries_the_metal_temperature_coefficient(tmp_path):
    generate_to(tmp_path / "spiral.spice")
    text = (tmp_path / "spiral.spice").read_text()
    assert text.startswith("* generated by spiral/generate.py from spiral/spiral.toml")
    series = [line for line in text.splitlines() if line.startswith("rs ")]
    assert len(series) == 1 and "tc1=0.0038" in series[0]


# inputs that must be refused

@pytest.mark.parametrize("name", [
    "spiral_missing_key.toml",
    "spiral_non_number.toml",
    "spiral_negative_size.toml",
    "spiral_garbled.toml",
    "spiral_no_such_file.toml",
])
def test_bad_input_is_refused(tmp_path, name):
    output = tmp_path / "spiral.spice"
    result = generate_to(output, CASES / name)
    assert result.returncode != 0
    assert not output.exists()
    assert result.stderr.strip()
