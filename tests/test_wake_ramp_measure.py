import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "wake_ramp_measure.py"
sys.path.insert(0, str(ROOT / "tools"))

import stage_measure  # noqa: E402
import wake_ramp_measure  # noqa: E402


def measure(name, vdd=1.2):
    return wake_ramp_measure.measure(stage_measure.read_record(CASES / name, wake_ramp_measure.COLUMNS), vdd)


def test_known_answer():
    result = measure("ramp_good.txt")
    assert result["settled_us"] == pytest.approx(0.26999, abs=1e-5)
    assert result["ready_us"] == pytest.approx(1.2, abs=1e-3)
    assert result["first_residue_error_mv"] == pytest.approx(1.3, abs=1e-3)
    assert result["false_ready"] == 0
    assert result["unknown_outputs"] == 0
    assert result["first_code_misses"] == 0


def test_negative_error_reads_as_its_size():
    assert measure("ramp_negative_error.txt")["first_residue_error_mv"] == pytest.approx(0.9, abs=1e-3)


def test_ready_during_ramp_counts():
    result = measure("ramp_ready_in_ramp.txt")
    assert result["false_ready"] == 1
    assert [high[0] for high in result["ramp_highs"]] == ["v(ready)"]
    assert result["ramp_highs"][0][1] == pytest.approx(95.99e-9, abs=1e-12)


def test_phase_pulse_during_ramp_is_reported_and_not_counted():
    result = measure("ramp_ph2o_in_ramp.txt")
    assert result["unknown_outputs"] == 0
    assert [high[:3] for high in result["ramp_highs"]] == [("v(ph2o)", pytest.approx(100e-9), pytest.approx(110e-9))]
    assert measure("ramp_good.txt")["ramp_highs"] == []


@pytest.mark.parametrize("name, output", [("ramp_unknown_code_bit.txt", "v(d3)"), ("ramp_unknown_ph2o.txt", "v(ph2o)")])
def test_mid_level_output_while_disabled_counts(name, output):
    result = measure(name)
    assert result["unknown"] == [output]
    assert result["unknown_outputs"] == 1


@pytest.mark.parametrize("name", ["ramp_unknown_in_ramp.txt", "ramp_unknown_after_enable.txt"])
def test_mid_level_outside_the_window_does_not_count(name):
    assert measure(name)["unknown_outputs"] == 0


def test_wrong_first_code_bit_counts():
    result = measure("ramp_wrong_bit.txt")
    assert result["first_code_misses"] == 1
    assert result["first_residue_error_mv"] > 300


@pytest.mark.parametrize("name", ["ramp_low_supply.txt", "ramp_early_enable.txt", "ramp_never_ready.txt"])
def test_bad_sequence_fails(name):
    with pytest.raises(stage_measure.RecordError):
        measure(name)


@pytest.mark.parametrize("name", ["ramp_missing_column.txt", "ramp_garbled.txt"])
def test_bad_record_fails(name):
    with pytest.raises(stage_measure.RecordError):
        stage_measure.read_record(CASES / name, wake_ramp_measure.COLUMNS)


def test_command_prints_figures_and_fails_on_bad_input():
    good = subprocess.run([sys.executable, SCRIPT, CASES / "ramp_good.txt"], env={"SIGNOFF_VDD": "1.2"},
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "unknown_outputs = 0" in good.stdout
    assert "first_residue_error_mv = 1.3000" in good.stdout
    for name in ("ramp_garbled.txt", "ramp_never_ready.txt", "ramp_missing.txt"):
        bad = subprocess.run([sys.executable, SCRIPT, CASES / name], env={"SIGNOFF_VDD": "1.2"},
                             capture_output=True, text=True)
        assert bad.returncode != 0
        assert "first_residue_error_mv" not in bad.stdout
    novdd = subprocess.run([sys.executable, SCRIPT, CASES / "ramp_good.txt"], env={}, capture_output=True, text=True)
    assert novdd.returncode != 0
