import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "netlist_compare.py"


def run(before, after, *options):
    result = subprocess.run([sys.executable, str(TOOL), str(CASES / before), str(CASES / after), *options],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def test_same_netlist():
    code, out = run("netlist_before.spice", "netlist_before.spice")
    assert code == 0
    assert "subckt inverter: 4 ports, 5 devices, 1 internal nets" in out
    assert out.strip().endswith("same circuit, same net names")


@pytest.mark.parametrize("first, second", [("netlist_before.spice", "netlist_reordered.spice"),
                                           ("netlist_reordered.spice", "netlist_before.spice")])
def test_line_order_continuation_and_directions(first, second):
    code, out = run(first, second)
    assert code == 0
    assert "port directions:" in out
    assert "same circuit, same net names" in out


def test_renamed_net_is_reported():
    code, out = run("netlist_before.spice", "netlist_renamed.spice")
    assert code == 1
    assert "renamed: mid -> net1" in out
    assert "same circuit, 1 internal nets renamed" in out
    code, out = run("netlist_before.spice", "netlist_renamed.spice", "--allow-renames")
    assert code == 0


@pytest.mark.parametrize("after, expected", [
    ("netlist_resized.spice", "differs: XMn: sg13_lv_nmos l=0.13u m=1 ng=1 w=1u -> sg13_lv_nmos l=0.13u m=1 ng=1 w=2u"),
    ("netlist_rewired.spice", "differs: XMi node 3: vss -> out"),
    ("netlist_split.spice", "differs: XMj node 1: mid -> net2, elsewhere mid -> mid"),
    ("netlist_ports.spice", "differs: ports in out vdd vss -> out in vdd vss"),
    ("netlist_missing.spice", "differs: Ccw_mid only before"),
    ("netlist_device_renamed.spice", "differs: XMk only after"),
])
def test_circuit_differences(after, expected):
    for first, second in (("netlist_before.spice", after), (after, "netlist_before.spice")):
        code, out = run(first, second)
        assert code == 1
        assert "different circuits" in out
    code, out = run("netlist_before.spice", after)
    assert expected in out


@pytest.mark.parametrize("broken", ["netlist_truncated.spice", "netlist_garbled.spice", "no_such_netlist.spice"])
def test_unreadable_netlist_fails(broken):
    for first, second in (("netlist_before.spice", broken), (broken, "netlist_before.spice")):
        code, out = run(first, second)
        assert code == 2
        assert out == ""
