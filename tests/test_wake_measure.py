import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import stage_measure  # noqa: E402
import wake_measure  # noqa: E402


def measure(name):
    return wake_measure.measure(stage_measure.read_record(CASES / name, wake_measure.COLUMNS), 1.2)


def test_known_answer():
    result = measure("wake_fast_first.txt")
    assert [w["ready_us"] for w in result["wakes"]] == pytest.approx([1.5, 1.6], abs=1e-3)
    assert result["ready_us"] == pytest.approx(1.6, abs=1e-3)
    assert result["first_residue_error_mv"] == pytest.approx(0.9, abs=1e-3)
    assert result["false_ready"] == 0
    assert result["first_code_misses"] == 0


def test_worst_wake_in_either_order():
    result = measure("wake_slow_first.txt")
    assert result["ready_us"] == pytest.approx(1.6, abs=1e-3)
    assert result["first_residue_error_mv"] == pytest.approx(0.9, abs=1e-3)


def test_ready_left_high_after_disable_counts():
    assert measure("wake_false_ready.txt")["false_ready"] >= 1


def test_wake_without_ready_reports_its_length():
    result = measure("wake_never_ready.txt")
    assert result["ready_us"] == pytest.approx(2.3, abs=1e-3)


def test_common_mode_at_ready():
    assert measure("wake_common_mode.txt")["vocm_at_ready_mv"] == pytest.approx(3.0, abs=0.01)


def test_missing_column_fails():
    with pytest.raises(stage_measure.RecordError):
        stage_measure.read_record(CASES / "wake_missing_column.txt", wake_measure.COLUMNS)


def test_command_fails_on_bad_record():
    script = ROOT / "tools" / "wake_measure.py"
    run = subprocess.run([sys.executable, script, CASES / "stage_garbled.txt"],
                         env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "ready_us" not in run.stdout
