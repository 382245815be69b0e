#!/usr/bin/env python3
"""Write the synthetic near-Nyquist records that tests/test_nyquist_measure.py reads."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_stage_cases as stage_cases  # noqa: E402

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent


def sine(amplitude=0.4, count=11):
    """Five periods over eleven conversions, rounded to 0.1 mV."""
    return [round(amplitude * math.sin(10 * math.pi / 22 + 2 * math.pi * 5 * n / 11), 4) for n in range(count)]


def write(name, levels, errors_mv, **options):
    rows = stage_cases.record(levels, errors_mv, **options)
    stage_cases.write(name, rows)
    return rows


LEVELS = sine()
ERRORS = [0.2, -0.4, 0.1, 0.3, -0.2, 0.0, 0.1, -0.3, 0.2, 0.0, -0.1]

if __name__ == "__main__":
    stage_cases.HERE = HERE
    write("nyquist_good.txt", LEVELS, ERRORS)
    write("nyquist_peak_first.txt", LEVELS, [5.0] + [0.0] * 9 + [-3.0])
    write("nyquist_peak_last.txt", LEVELS, [2.0] + [0.0] * 9 + [-6.0])
    write("nyquist_late_bit.txt", LEVELS, [0.0] * 11, flip_bit=(7, 4))
    write("nyquist_half_gain.txt", LEVELS, [0.0] * 11, gain=2.0)
    write("nyquist_sign.txt", LEVELS, [0.0] * 11, sign=-1.0)
    write("nyquist_short.txt", LEVELS[:10], ERRORS[:10])
    write("nyquist_small_input.txt", sine(0.1), [0.0] * 11)
    rows = stage_cases.record(LEVELS, ERRORS)
    stage_cases.write("nyquist_missing_column.txt", [row[:4] + row[5:] for row in rows],
                      stage_cases.NAMES[:4] + stage_cases.NAMES[5:])
    write("nyquist_garbled.txt", LEVELS, ERRORS)
    text = (HERE / "nyquist_garbled.txt").read_text().splitlines()
    words = text[30].split()
    words[6] = "nan"
    text[30] = " ".join(words)
    (HERE / "nyquist_garbled.txt").write_text("\n".join(text) + "\n")
