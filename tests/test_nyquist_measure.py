import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "nyquist_measure.py"
sys.path.insert(0, str(ROOT / "tools"))

import nyquist_measure  # noqa: E402
import stage_measure  # noqa: E402


def measure(name, expected=11, vdd=1.2):
    data = stage_measure.read_record(CASES / name, nyquist_measure.COLUMNS)
    return nyquist_measure.measure(data, vdd, expected)


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], env={"SIGNOFF_VDD": "1.2"},
                          capture_output=True, text=True)


def test_known_answer():
    result = measure("nyquist_good.txt")
    assert len(result["conversions"]) == 11
    assert result["residue_peak_mv"] == pytest.approx(383.8, abs=1e-3)
    assert result["deviation_mv"] == pytest.approx(0.4, abs=1e-3)
    assert result["code_misses"] == 0


def test_input_taken_at_falling_sample_edge():
    vins = [c["vin"] for c in measure("nyquist_good.txt")["conversions"]]
    assert vins[:3] == pytest.approx([0.3959, -0.3639, 0.3023], abs=1e-9)


def test_residue_taken_at_falling_end_of_hold():
    residues = [c["residue"] for c in measure("nyquist_good.txt")["conversions"]]
    assert residues[1] == pytest.approx(-0.2560, abs=1e-9)


def test_peak_in_either_order():
    assert measure("nyquist_peak_first.txt")["residue_peak_mv"] == pytest.approx(388.6, abs=1e-3)
    assert measure("nyquist_peak_last.txt")["residue_peak_mv"] == pytest.approx(389.6, abs=1e-3)


def test_late_bit_is_judged_against_the_stage_code():
    result = measure("nyquist_late_bit.txt")
    assert result["residue_peak_mv"] == pytest.approx(465.2, abs=1e-3)
    assert result["deviation_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["code_misses"] == 1


def test_half_gain_and_inverted_residue():
    half = measure("nyquist_half_gain.txt")
    assert half["residue_peak_mv"] == pytest.approx(191.8, abs=1e-3)
    assert half["deviation_mv"] == pytest.approx(191.8, abs=1e-3)
    inverted = measure("nyquist_sign.txt")
    assert inverted["residue_peak_mv"] == pytest.approx(383.6, abs=1e-3)
    assert inverted["deviation_mv"] == pytest.approx(767.2, abs=1e-3)


@pytest.mark.parametrize("name", ["nyquist_short.txt", "nyquist_small_input.txt"])
def test_short_or_small_record_fails(name):
    with pytest.raises(stage_measure.RecordError):
        measure(name)


@pytest.mark.parametrize("name", ["nyquist_missing_column.txt", "nyquist_garbled.txt"])
def test_bad_record_fails(name):
    with pytest.raises(stage_measure.RecordError):
        stage_measure.read_record(CASES / name, nyquist_measure.COLUMNS)


def test_command_prints_figures():
    good = run(CASES / "nyquist_good.txt", "--expect", "11")
    assert good.returncode == 0
    assert "conversions = 11" in good.stdout
    assert "residue_peak_mv = 383.800" in good.stdout


@pytest.mark.parametrize("args", [
    ["nyquist_good.txt", "--expect", "12"],
    ["nyquist_good.txt"],
    ["nyquist_short.txt", "--expect", "11"],
    ["nyquist_garbled.txt", "--expect", "11"],
    ["nyquist_missing.txt", "--expect", "11"],
])
def test_command_fails(args):
    result = run(CASES / args[0], *args[1:])
    assert result.returncode != 0
    assert "residue_peak_mv" not in result.stdout
