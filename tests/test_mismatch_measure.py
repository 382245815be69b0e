import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "mismatch_measure.py"
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_measure  # noqa: E402
import stage_measure  # noqa: E402


def measure(name):
    return mismatch_measure.measure(stage_measure.read_record(CASES / name), 1.2)


def run(name):
    return subprocess.run([sys.executable, SCRIPT, CASES / name],
                          env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)


def test_centred_comparators():
    result = measure("mismatch_centred.txt")
    assert len(result["conversions"]) == 14
    assert result["residue_peak_mv"] == pytest.approx(380.0, abs=0.01)
    assert result["trip_brackets"] == [pytest.approx((-0.04, 0.04), abs=1e-6)] * 6
    assert result["trip_bounds"] == pytest.approx([0.36] * 6, abs=1e-6)


def test_trip_above_its_bracket():
    # Comparator 3 trips at +45 mV. Its own upper probe and comparator 4's lower
    # probe close it, and comparator 4's bracket is closed by the later outward probe.
    result = measure("mismatch_outward_above.txt")
    assert len(result["conversions"]) == 15
    assert result["trip_brackets"][3] == pytest.approx((0.04, 0.06), abs=1e-6)
    assert result["trip_brackets"][4] == pytest.approx((-0.02, 0.04), abs=1e-6)
    assert result["trip_brackets"][2] == pytest.approx((-0.04, 0.04), abs=1e-6)
    assert result["trip_bounds"][3] == pytest.approx(0.44, abs=1e-6)
    assert result["residue_peak_mv"] == pytest.approx(440.0, abs=0.01)


def test_trip_below_its_bracket():
    result = measure("mismatch_outward_below.txt")
    assert len(result["conversions"]) == 15
    assert result["trip_brackets"][2] == pytest.approx((-0.06, -0.04), abs=1e-6)
    assert result["trip_brackets"][1] == pytest.approx((-0.04, 0.02), abs=1e-6)
    assert result["trip_brackets"][3] == pytest.approx((-0.04, 0.04), abs=1e-6)
    assert result["trip_bounds"][2] == pytest.approx(0.44, abs=1e-6)
    assert result["residue_peak_mv"] == pytest.approx(440.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_conversions_in_either_order(order):
    def conversion(vin, bit):
        return dict(vin=vin, residue=0.0, bits=[False, False, bit, False, False, False])

    converted = [conversion(-0.13, False), conversion(-0.06, False), conversion(-0.03, True),
                 conversion(0.01, True)][::order]
    below, above = mismatch_measure.bracket(converted, 2)
    assert below["vin"] == pytest.approx(-0.06)
    assert above["vin"] == pytest.approx(-0.03)


def test_crossed_decisions_fail():
    converted = [dict(vin=vin, residue=0.0, bits=[bit] * 6) for vin, bit in ((-0.1, True), (0.1, False))]
    with pytest.raises(stage_measure.RecordError):
        mismatch_measure.bracket(converted, 0)


def test_worst_full_scale_in_either_order():
    assert measure("mismatch_positive_worse.txt")["residue_peak_mv"] == pytest.approx(390.0, abs=0.01)
    assert measure("mismatch_negative_worse.txt")["residue_peak_mv"] == pytest.approx(390.0, abs=0.01)


def test_command_prints_brackets():
    result = run("mismatch_outward_above.txt")
    assert result.returncode == 0
    assert "comparator 3: trip between +40.00 and +60.00 mV from its threshold" in result.stdout
    assert "residue_peak_mv = 440.000" in result.stdout
    assert "trip_offset" not in result.stdout


def test_short_record_fails():
    with pytest.raises(stage_measure.RecordError):
        measure("mismatch_short.txt")


@pytest.mark.parametrize("name", ["mismatch_short.txt", "stage_garbled.txt"])
def test_command_fails_on_bad_record(name):
    result = run(name)
    assert result.returncode != 0
    assert "residue_peak_mv" not in result.stdout
    assert "comparator" not in result.stdout
