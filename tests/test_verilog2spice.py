import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCRIPT = ROOT / "tools" / "verilog2spice.py"


def convert(name, tmp_path):
    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, SCRIPT, CASES / name, KIT_SPICE, out], capture_output=True, text=True)
    return run, out


def test_pins_follow_the_kit_order(tmp_path):
    run, out = convert("toy_netlist.v", tmp_path)
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert ".subckt toy a clk rb y vdd vss" in lines
    assert "Xg0 n_0 a vdd vss sg13g2_inv_1" in lines
    assert "Xg1 y clk n_0 rb vdd vss sg13g2_dfrbpq_1" in lines


@pytest.mark.parametrize("name", ["toy_assign.v", "toy_unknown_cell.v"])
def test_unmappable_netlist_fails(name, tmp_path):
    run, out = convert(name, tmp_path)
    assert run.returncode != 0
    assert not out.exists()
