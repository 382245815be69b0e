import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GENERATORS = sorted(CASES.glob("make_*_cases.py"))


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda p: p.stem)
def test_committed_cases_match_their_generator(generator, tmp_path):
    subprocess.run([sys.executable, generator, tmp_path], check=True)
    written = sorted(tmp_path.iterdir())
    assert written
    for path in written:
        assert path.read_bytes() == (CASES / path.name).read_bytes(), path.name
