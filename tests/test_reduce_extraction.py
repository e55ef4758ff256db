import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import reduce_extraction  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "reduce_extraction.py"

EXTRACTED = """* core, extracted by Magic
.subckt core a b out vdd vss
X0 out a vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.4p ps=2u w=5u l=1u pre_layout=0
X1 vss a out vss sg13_lv_nmos ad=0.3p pd=1.5u as=0.6p ps=3u w=5u
+ l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=0 ps=0 w=3u l=2u pre_layout=0
X3 b out b vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=2u pre_layout=0
X4 out a vss vss sg13_lv_nmos ad=0.5p pd=2.5u as=0.4p ps=2u w=5u l=2u pre_layout=0
X5 n1 n1 cap_cmim l=5u w=5u
X6 a out cap_cmim l=5u w=5u
C0 a out 1.5f
.ends core
"""


def mos(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = line.split()
    return words[1:5], dict(word.split("=") for word in words[6:])


def test_fingers_merge_with_their_areas_on_the_right_nets():
    text, merged, dropped = reduce_extraction.reduce(EXTRACTED, "core")
    nets, values = mos(text, "X0")
    assert nets == ["out", "a", "vss", "vss"]
    assert (values["w"], values["ng"]) == ("10u", "2")
    assert (values["ad"], values["as"]) == ("1.1p", "0.7p")
    assert (values["pd"], values["ps"]) == ("5.5u", "3.5u")
    assert "X1 " not in text
    assert merged == 1


def test_other_lengths_stay_apart():
    text, _, _ = reduce_extraction.reduce(EXTRACTED, "core")
    assert mos(text, "X4")[1]["w"] == "5u"


def test_shorted_dummies_go_and_gate_capacitors_stay():
    text, _, dropped = reduce_extraction.reduce(EXTRACTED, "core")
    assert "X2 " not in text and "X5 " not in text
    assert "X3 b out b vss" in text
    assert dropped == 2


def test_gate_capacitor_fingers_merge_with_each_side_summed():
    extracted = EXTRACTED.replace("C0 a out 1.5f", "X7 b out b vss sg13_lv_nmos ad=0.3p pd=3u as=0.1p ps=1u w=2u l=2u\nC0 a out 1.5f")
    text, merged, _ = reduce_extraction.reduce(extracted, "core")
    nets, values = mos(text, "X3")
    assert nets == ["b", "out", "b", "vss"]
    assert (values["w"], values["ng"]) == ("4u", "2")
    assert (values["ad"], values["as"]) == ("0.5p", "0.3p")
    assert (values["pd"], values["ps"]) == ("4u", "2u")
    assert "X7 " not in text
    assert merged == 2


def test_wiring_and_other_elements_are_kept():
    text, _, _ = reduce_extraction.reduce(EXTRACTED, "core")
    assert "C0 a out 1.5f" in text
    assert "X6 a out cap_cmim l=5u w=5u" in text


def test_missing_cell_fails():
    with pytest.raises(reduce_extraction.NetlistError):
        reduce_extraction.reduce(EXTRACTED, "nokit_core")


def test_unreadable_value_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(EXTRACTED.replace("ps=2u w=5u l=1u", "ps=2u w=5q l=1u"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
