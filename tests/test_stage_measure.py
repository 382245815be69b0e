import io
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import stage_measure  # noqa: E402


def measure(name, vdd=1.2):
    return stage_measure.measure(stage_measure.read_record(CASES / name), vdd)


def test_known_answer():
    result = measure("stage_good.txt")
    assert result["misses"] == 0
    assert result["residue_error_mv"] == pytest.approx(1.2, abs=1e-3)
    assert result["power_mw"] == pytest.approx(0.3, rel=1e-3)
    assert len(result["conversions"]) == 6


def test_over_range_residue_is_not_judged_but_its_code_is():
    last = measure("stage_good.txt")["conversions"][-1]
    assert last["error_mv"] is None
    assert last["bits"] == [True] * 6
    assert not last["miss"]


def test_input_taken_at_falling_sample_edge():
    vins = [c["vin"] for c in measure("stage_good.txt")["conversions"]]
    assert vins == pytest.approx([-0.335, -0.1, 0.035, 0.2, 0.4, 0.45], abs=1e-9)


def test_residue_taken_at_falling_end_of_hold():
    residues = [c["residue"] for c in measure("stage_good.txt")["conversions"]]
    assert residues[3] == pytest.approx(0.001, abs=1e-9)


def test_worst_error_in_either_order():
    assert measure("stage_worst_first.txt")["residue_error_mv"] == pytest.approx(1.2, abs=1e-3)
    assert measure("stage_worst_last.txt")["residue_error_mv"] == pytest.approx(1.3, abs=1e-3)


def test_half_gain_misses():
    result = measure("stage_half_gain.txt")
    assert result["misses"] >= 3
    assert result["residue_error_mv"] > 100


def test_inverted_residue_misses():
    assert measure("stage_sign.txt")["misses"] >= 3


def test_wrong_code_bit_misses_alone():
    result = measure("stage_wrong_bit.txt")
    assert result["misses"] == 1
    assert result["conversions"][2]["wrong_bits"] == 1


def test_error_just_over_limit_misses():
    result = measure("stage_over_limit.txt")
    assert result["misses"] == 1
    assert result["residue_error_mv"] == pytest.approx(1.7, abs=1e-3)


def test_power_scales_with_current_and_supply():
    assert measure("stage_double_current.txt")["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert measure("stage_good.txt", vdd=1.08)["power_mw"] == pytest.approx(0.27, rel=1e-3)


@pytest.mark.parametrize("name", ["stage_missing_column.txt", "stage_garbled.txt", "stage_empty.txt"])
def test_bad_record_fails(name):
    with pytest.raises(stage_measure.RecordError):
        stage_measure.read_record(CASES / name)


def test_command_fails_on_bad_record_and_without_supply(tmp_path):
    script = ROOT / "tools" / "stage_measure.py"
    bad = subprocess.run([sys.executable, script, CASES / "stage_garbled.txt"],
                         env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "misses" not in bad.stdout
    missing = subprocess.run([sys.executable, script, CASES / "stage_missing.txt"],
                             env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert missing.returncode != 0
    novdd = subprocess.run([sys.executable, script, CASES / "stage_good.txt"],
                           env={}, capture_output=True, text=True)
    assert novdd.returncode != 0


def test_command_prints_figures():
    script = ROOT / "tools" / "stage_measure.py"
    run = subprocess.run([sys.executable, script, CASES / "stage_good.txt", "--expect", "6"],
                         env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert run.returncode == 0
    assert "misses = 0" in run.stdout
    assert "residue_error_mv = 1.2000" in run.stdout
    wrong_count = subprocess.run([sys.executable, script, CASES / "stage_good.txt", "--expect", "23"],
                                 env={"SIGNOFF_VDD": "1.2"}, capture_output=True, text=True)
    assert wrong_count.returncode != 0


@pytest.mark.parametrize("name", ["stage_on_threshold_up.txt", "stage_on_threshold_down.txt"])
def test_bit_on_its_threshold_may_go_either_way(name):
    result = measure(name)
    first = result["conversions"][0]
    assert first["expected"][3] is None
    assert result["misses"] == 0
    assert result["residue_error_mv"] == pytest.approx(0.3, abs=1e-3)


def test_code_and_residue_that_disagree_on_threshold_miss():
    data = stage_measure.read_record(CASES / "stage_on_threshold_up.txt")
    data["v(d3)"] = [0.0] * len(data["v(d3)"])
    result = stage_measure.measure(data, 1.2)
    assert result["misses"] >= 1
    assert result["residue_error_mv"] > 300
