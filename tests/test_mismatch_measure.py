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
    assert len(result["conversions"]) == 14
    assert result["residue_peak_mv"] == pytest.approx(380.0, abs=0.01)
    assert result["trip_offsets"] == pytest.approx([0.0] * 6, abs=1e-6)
    assert result["trip_bounds"] == pytest.approx([0.36] * 6, abs=1e-6)


@pytest.mark.parametrize("name, comparator", [("mismatch_outward_above.txt", 3),
                                              ("mismatch_outward_below.txt", 2)])
def test_trip_outside_its_bracket(name, comparator):
    # The outward probe and the neighbour's probe close a 20 mV bracket whose
    # bound lies above the true 380 mV peak, never below it.
    result = measure(name)
    assert len(result["conversions"]) == 15
    assert result["trip_bounds"][comparator] == pytest.approx(0.44, abs=1e-6)
    assert result["residue_peak_mv"] == pytest.approx(440.0, abs=0.01)
    sign = 1 if comparator == 3 else -1
    assert result["trip_offsets"][comparator] == pytest.approx(sign * 0.05, abs=1e-6)


def test_worst_full_scale_in_either_order():
    assert measure("mismatch_positive_worse.txt")["residue_peak_mv"] == pytest.approx(390.0, abs=0.01)
    assert measure("mismatch_negative_worse.txt")["residue_peak_mv"] == pytest.approx(390.0, abs=0.01)


def test_short_record_fails():
    with pytest.raises(stage_measure.RecordError):
        measure("mismatch_short.txt")


def test_command_fails_on_bad_record():
    script = ROOT / "tools" / "mismatch_measure.py"
    run = subprocess.run([sys.executable, script, CASES / "stage_garbled.txt"],
                         env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "residue_peak_mv" not in run.stdout
