import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "sndr.py"
sys.path.insert(0, str(ROOT / "tools"))

import sndr  # noqa: E402

FULL_SCALE = 511.5
QUANTISATION = 1 / 12


def measure(name):
    return sndr.measure(sndr.read_record(CASES / name))


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], env=env or {},
                          capture_output=True, text=True)


def expected_db(signal_amplitude, noise_power):
    return 10 * math.log10(signal_amplitude ** 2 / 2 / noise_power)


# KNOWN ANSWERS
def test_ideal_ten_bit_sine():
    result = measure("sndr_ideal.txt")
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.1)
    assert result["enob"] == pytest.approx(10.0, abs=0.02)
    assert result["signal_dbfs"] == pytest.approx(0.0, abs=0.02)
    assert result["signal_bin"] == 2039


def test_one_db_below_full_scale():
    result = measure("sndr_minus_one_dbfs.txt")
    assert result["signal_dbfs"] == pytest.approx(-1.0, abs=0.02)
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.2)


@pytest.mark.parametrize("name, sigma", [("sndr_noise_1lsb.txt", 1.0), ("sndr_noise_2lsb.txt", 2.0)])
def test_added_noise(name, sigma):
    # A noise power off by a factor of 2 moves the figure by 3 dB, far outside the tolerance.
    ideal = measure("sndr_ideal.txt")["sndr_db"]
    noisy = measure(name)["sndr_db"]
    assert noisy == pytest.approx(expected_db(FULL_SCALE, sigma ** 2 + QUANTISATION), abs=0.4)
    assert ideal - noisy == pytest.approx(10 * math.log10((sigma ** 2 + QUANTISATION) / QUANTISATION), abs=0.4)


def test_noise_levels_in_order():
    assert measure("sndr_noise_1lsb.txt")["sndr_db"] - measure("sndr_noise_2lsb.txt")["sndr_db"] == \
        pytest.approx(10 * math.log10((4 + QUANTISATION) / (1 + QUANTISATION)), abs=0.4)


def test_harmonic_counts_as_distortion():
    spur = 10 ** (-50 / 20)
    signal = FULL_SCALE * (1 - spur)
    harmonic = FULL_SCALE * spur
    result = measure("sndr_third_harmonic.txt")
    assert result["sndr_db"] == pytest.approx(expected_db(signal, harmonic ** 2 / 2 + QUANTISATION), abs=0.2)


# REFUSED RECORDS
@pytest.mark.parametrize("name, found", [("sndr_bin_below.txt", 489), ("sndr_bin_above.txt", 493),
                                         ("sndr_flat.txt", None)])
def test_tone_in_wrong_bin(name, found):
    with pytest.raises(sndr.RecordError, match="largest tone"):
        measure(name)
    if found:
        with pytest.raises(sndr.RecordError, match=f"bin {found},"):
            measure(name)


@pytest.mark.parametrize("name", ["sndr_off_bin.txt", "sndr_slight_drift.txt"])
def test_non_coherent_record(name):
    with pytest.raises(sndr.RecordError, match="not coherent"):
        measure(name)


def test_bin_sharing_a_factor_with_the_length():
    with pytest.raises(sndr.RecordError, match="shares a factor"):
        measure("sndr_shared_factor.txt")


@pytest.mark.parametrize("name", ["sndr_short.txt", "sndr_long.txt", "sndr_no_header.txt", "sndr_bad_header.txt",
                                  "sndr_out_of_range.txt", "sndr_empty.txt", "sndr_garbled.txt"])
def test_broken_record(name):
    with pytest.raises(sndr.RecordError):
        sndr.read_record(CASES / name)


# COMMAND
def test_command_prints_figures():
    result = run(CASES / "sndr_ideal.txt")
    assert result.returncode == 0
    assert "sndr_db = 62.0" in result.stdout
    assert "signal_bin = 2039" in result.stdout


def test_command_reads_signoff_dir(tmp_path):
    missing = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert missing.returncode != 0
    assert "adc_codes.txt" in missing.stderr
    (tmp_path / "adc_codes.txt").write_text((CASES / "sndr_ideal.txt").read_text())
    found = run(env={"SIGNOFF_DIR": str(tmp_path)})
    assert found.returncode == 0
    assert "sndr_db = 62.0" in found.stdout


@pytest.mark.parametrize("name", ["sndr_short.txt", "sndr_garbled.txt", "sndr_empty.txt", "sndr_missing.txt",
                                  "sndr_bin_above.txt", "sndr_off_bin.txt", "sndr_shared_factor.txt"])
def test_command_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert result.stdout == ""
