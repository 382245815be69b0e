import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATORS = sorted(CASES.glob("make_*_cases.py"))
LEAVES = sorted((ROOT / "cells").glob("*.cir"))


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda p: p.stem)
def test_committed_cases_match_their_generator(generator, tmp_path):
    subprocess.run([sys.executable, generator, tmp_path], check=True)
    written = sorted(tmp_path.iterdir())
    assert written
    for path in written:
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name


@pytest.mark.parametrize("leaf", LEAVES, ids=lambda p: p.stem)
def test_committed_schematic_matches_its_device_list(leaf, tmp_path):
    out = tmp_path / f"{leaf.stem}.sch"
    subprocess.run([sys.executable, ROOT / "tools" / "cir2sch.py", leaf, out], check=True)
    assert out.read_text() == (ROOT / "xschem" / f"{leaf.stem}.sch").read_text()
