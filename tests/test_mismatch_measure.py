import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_measure  # noqa: E402
import stage_measure  # noqa: E402


def measure(name):
    return mismatch_measure.measure(stage_measure.read_record(CASES / name), 1.2)


def test_centred_comparators():
    result = measure("mismatch_centred.txt")
    assert result["residue_peak_mv"] == pytest.approx(380.0, abs=0.01)
    assert result["trip_offsets"] == pytest.approx([0.005] * 6, abs=1e-6)
    assert result["trip_bounds"] == pytest.approx([0.24] * 6, abs=1e-6)


def test_offset_comparator_bound():
    result = measure("mismatch_offset.txt")
    assert result["trip_offsets"][3] == pytest.approx(0.015, abs=1e-6)
    assert result["trip_bounds"][3] == pytest.approx(0.28, abs=1e-6)
    assert result["trip_bounds"][2] == pytest.approx(0.24, abs=1e-6)


def test_worst_full_scale_in_either_order():
    assert measure("mismatch_positive_worse.txt")["residue_peak_mv"] == pytest.approx(390.0, abs=0.01)
    assert measure("mismatch_negative_worse.txt")["residue_peak_mv"] == pytest.approx(390.0, abs=0.01)


@pytest.mark.parametrize("name", ["mismatch_unbracketed.txt", "mismatch_short.txt"])
def test_incomplete_search_fails(name):
    with pytest.raises(stage_measure.RecordError):
        measure(name)


def test_command_fails_on_bad_record():
    script = ROOT / "tools" / "mismatch_measure.py"
    run = subprocess.run([sys.executable, script, CASES / "stage_garbled.txt"],
                         env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "residue_peak_mv" not in run.stdout
