import subprocess
import sys
from pathlib import Path

import pytest

import pair_table

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "pair_table.py"


def netlist(first=10.0, second=10.0, extra=""):
    """Every pair at 20 fF a net, with first and second fF more on outp and outn, and hold beside op1 only."""
    lines = [".subckt core outp outn hold vss"]
    count = 0
    for a, b in pair_table.PAIRS:
        for net in (a, b):
            lines.append(f"Cw{count} {net} vss 20f")
            count += 1
    lines.append(f"Cw{count} outp vss {first}f")
    lines.append(f"Cw{count + 1} outn vss {second}f")
    lines.append(f"Cw{count + 2} hold op1 2.5e-15")
    lines.append("X1 outp outn vss vss sg13_lv_nmos w=1u l=1u")
    return "\n".join(lines + [extra, ".ends core"]) + "\n"


def run(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_known_totals_and_hold_coupling():
    rows = {(row[0], row[1]): row for row in pair_table.table(netlist(10.0, 10.0))}
    outp = rows[("outp", "outn")]
    assert outp[2:4] == pytest.approx((30.0, 30.0))
    assert outp[4] == pytest.approx(0.0)
    op1 = rows[("op1", "on1")]
    assert op1[2:4] == pytest.approx((22.5, 20.0))
    assert op1[5:7] == pytest.approx((2.5, 0.0))
    assert op1[4] == pytest.approx(2.5 / 21.25)


def test_either_side_larger_reads_the_same(tmp_path):
    # 30 and 36 fF differ by 18%, whichever net carries more
    for first, second in ((10.0, 16.0), (16.0, 10.0)):
        row = pair_table.table(netlist(first, second))[0]
        assert row[4] == pytest.approx(6.0 / 33.0)
        result = run(tmp_path, netlist(first, second))
        assert result.returncode == 1
        assert "outp/outn" in result.stdout and "over 5%" in result.stdout


def test_a_pair_just_inside_passes(tmp_path):
    result = run(tmp_path, netlist(10.0, 11.4))
    assert result.returncode == 1  # op1/on1 carries hold's 2.5 fF, over 5%
    text = netlist(10.0, 11.4).replace("hold op1 2.5e-15", "hold op1 0.5e-15")
    result = run(tmp_path, text)
    assert result.returncode == 0, result.stdout
    assert "pairs over 5%: 0" in result.stdout


def test_missing_net_fails(tmp_path):
    text = "\n".join(line for line in netlist().splitlines() if " xcmp_db " not in line)
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert "xcmp_db" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, netlist(extra="Cw99 outp vss 1.2x"))
    assert result.returncode == 1
    assert "unreadable" in result.stderr


def test_no_wiring_fails(tmp_path):
    result = run(tmp_path, ".subckt core a vss\nX1 a a vss vss sg13_lv_nmos w=1u l=1u\n.ends core\n")
    assert result.returncode == 1
    assert "no wiring" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1
