"""Differential net balance"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "net_balance.py"

sys.path.insert(0, str(ROOT / "layout"))
import net_balance  # noqa: E402

# Two pairs with ground, supply, coupling and clock capacitors, and a pair
# of devices whose drain and source sides are swapped between them
BALANCED = """* small comparator, extracted
.subckt small INP INN VDD VSS
X0 dp INP tail VDD sg13_lv_pmos ad=0.3p pd=2u as=0.5p ps=4u w=1.6u l=0.13u
X1 tail INN dn VDD sg13_lv_pmos ad=0.5p pd=4u as=0.3p ps=2u w=1.6u l=0.13u
X2 dp dn VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1.5u w=1u l=0.13u
X3 VSS dp dn VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=1u w=1u l=0.13u
Cw0 dp VSS 1.0e-15
Cw1 dn VSS 1.2f
Cw2 dp dn 5e-16
Cw3 dp VDD 0.25f
Cw4 INP VSS 2.0f
Cw5 INN VSS 1.9f
Cw6 INP
+ INN 0.3f
Cw7 CLKB dp 0.2f
Cw8 dn CLKB 0.203f
Cw9 CLKI VSS 1f
Cw10 CLKC VSS 1f
.ends small
"""


def write(tmp_path, text, name="small.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run(*arguments):
    print(f"test_net_balance: net_balance.py {' '.join(str(argument) for argument in arguments)}")
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(result, pair):
    """The two capacitances and the difference printed for a pair, in fF."""
    match = re.search(rf"^{re.escape(pair)} capacitance ([0-9.]+) fF / ([0-9.]+) fF, difference ([+-][0-9.]+) fF",
                      result.stdout, re.MULTILINE)
    assert match, result.stdout
    return tuple(float(group) for group in match.groups())


def test_totals_count_coupling_on_both_nets():
    netlist = net_balance.parse(BALANCED)
    assert netlist.nets["dp"].capacitance == pytest.approx(1.95e-15)
    assert netlist.nets["dn"].capacitance == pytest.approx(1.903e-15)
    assert netlist.nets["inp"].capacitance == pytest.approx(2.3e-15)
    assert netlist.nets["inn"].capacitance == pytest.approx(2.2e-15)


def test_junctions_follow_drain_and_source():
    netlist = net_balance.parse(BALANCED)
    dp, dn, tail, ground = (netlist.nets[name] for name in ("dp", "dn", "tail", "vss"))
    assert dp.junction_area == pytest.approx(0.3e-12 + 0.1e-12)
    assert dp.junction_perimeter == pytest.approx(2e-6 + 1e-6)
    assert dn.junction_area == pytest.approx(0.3e-12 + 0.1e-12)
    assert dn.junction_perimeter == pytest.approx(2e-6 + 1e-6)
    assert tail.junction_area == pytest.approx(1.0e-12)
    assert ground.junction_perimeter == pytest.approx(3e-6)


def test_balanced_pairs_pass(tmp_path):
    result = run(write(tmp_path, BALANCED), "--pair", "INP,INN", "--pair", "DP,DN")
    assert result.returncode == 0
    assert figures(result, "INP/INN") == pytest.approx((2.3, 2.2, 0.1))
    assert figures(result, "DP/DN") == pytest.approx((1.95, 1.903, 0.047))
    assert "CLKB to DP/DN 0.2000 fF / 0.2030 fF, difference -0.0030 fF" in result.stdout
    assert "CLKI to INP/INN 0.0000 fF / 0.0000 fF" in result.stdout
    assert "DP/DN junction area 0.4000 um2 / 0.4000 um2, perimeter 3.000 um / 3.000 um" in result.stdout


@pytest.mark.parametrize("heavy, expected", [("dp", 0.447), ("dn", -0.353)])
def test_imbalance_fails_in_either_order(tmp_path, heavy, expected):
    text = BALANCED.replace(".ends", f"Cw7 {heavy} VSS 0.4f\n.ends")
    result = run(write(tmp_path, text), "--pair", "DP,DN")
    assert result.returncode == 1
    assert figures(result, "DP/DN")[2] == pytest.approx(expected)
    assert f"DP/DN differ by {abs(expected):.3f} fF" in result.stdout


def test_limit_is_adjustable(tmp_path):
    path = write(tmp_path, BALANCED)
    assert run(path, "--pair", "INP,INN", "--limit", "0.11").returncode == 0
    assert run(path, "--pair", "INP,INN", "--limit", "0.09").returncode == 1


def test_default_pairs_need_the_latch_nodes(tmp_path):
    result = run(write(tmp_path, BALANCED))
    assert result.returncode == 2
    assert "LP, LN" in result.stderr


def test_missing_net_fails(tmp_path):
    text = BALANCED.replace("Cw1 dn VSS 1.2f\n", "").replace("Cw2 dp dn 5e-16\n", "")
    text = text.replace(" dn ", " dx ")
    result = run(write(tmp_path, text), "--pair", "DP,DN")
    assert result.returncode == 2
    assert "net DN is not in the netlist" in result.stderr


@pytest.mark.parametrize("line", ["Cw8 dp VSS", "Cw8 dp VSS 1.2.3f", "Q1 dp dn VSS npn", "X9 dp INP tail sg13_lv_pmos ad=0.1p"])
def test_garbled_line_fails(tmp_path, line):
    number = BALANCED.splitlines().index(".ends small") + 1
    result = run(write(tmp_path, BALANCED.replace(".ends", f"{line}\n.ends")), "--pair", "DP,DN")
    assert result.returncode == 2
    assert f"error: line {number}" in result.stderr


@pytest.mark.parametrize("side, expected", [("dp", 0.0100), ("dn", -0.0100)])
def test_clock_skew_fails_in_either_order(tmp_path, side, expected):
    text = BALANCED.replace(".ends", f"Cw11 CLKI {side} 0.01f\n.ends")
    result = run(write(tmp_path, text), "--pair", "DP,DN")
    assert result.returncode == 1
    assert "CLKI to DP/DN" in result.stdout
    assert f"difference {expected:+.4f} fF" in result.stdout
    assert "CLKI couples to DP/DN unequally by 0.0100 fF" in result.stdout


def test_clock_nets_must_exist_unless_left_out(tmp_path):
    path = write(tmp_path, BALANCED)
    result = run(path, "--pair", "DP,DN", "--clock", "CLKX")
    assert result.returncode == 2
    assert "net CLKX is not in the netlist" in result.stderr
    bare = write(tmp_path, "\n".join(line for line in BALANCED.splitlines() if "CLK" not in line), "bare.spice")
    assert run(bare, "--pair", "DP,DN").returncode == 2
    assert run(bare, "--pair", "DP,DN", "--no-clocks").returncode == 0


def test_missing_and_empty_netlists_fail(tmp_path):
    assert run(tmp_path / "absent.spice").returncode == 2
    result = run(write(tmp_path, "* nothing here\n.end\n"))
    assert result.returncode == 2
    assert "no elements" in result.stderr
