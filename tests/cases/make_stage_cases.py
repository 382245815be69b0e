#!/usr/bin/env python3
"""Write the synthetic stage records that tests/test_stage_measure.py reads."""
import sys
from pathlib import Path

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
VDD = 1.2
VCM = 0.55
VREF = 0.4
THRESHOLDS = (-0.25, -0.15, -0.05, 0.05, 0.15, 0.25)
# Breakpoints of each 200 ns conversion; the measurement interpolates between them.
LOCALS = (0, 49.99, 50, 95.99, 96, 99.99, 100, 109.99, 110, 119.99, 120, 189.99, 190, 199.99)
NAMES = ["time", "v(vinp)", "v(vinn)", "v(xdut.phi1a)", "v(ph2ao)", "v(resp)", "v(resn)",
         *(f"v(d{i})" for i in range(6)), "vdd#branch"]


def code(vin):
    return [vin > t for t in THRESHOLDS]


def record(levels, errors_mv, gain=4.0, sign=1.0, flip_bit=None, current=250e-6, clip=0.3):
    """One conversion every 200 ns: track 0-96 ns, hold 100-196 ns, phi2a falls at 190 ns.

    The input steps in the middle of track, so only the falling edge of the
    sampling phase sees the level that the residue was built from, and the
    residue settles 20 ns into hold, so only the falling edge of the end-of-hold
    phase sees it.
    """
    rows = []
    for n in [200 * j + local for j in range(len(levels)) for local in LOCALS]:
        t = n * 1e-9
        j = min(int(n // 200), len(levels) - 1)
        local = n - 200 * j
        vin = levels[j] if local >= 50 else (levels[j - 1] if j > 0 else 0.0)
        phi1a = VDD if local < 96 else 0.0
        ph2ao = VDD if 100 <= local < 190 else 0.0
        bits = code(levels[j])
        if flip_bit is not None and j == flip_bit[0]:
            bits[flip_bit[1]] = not bits[flip_bit[1]]
        k = sum(bits) - 3
        ideal = gain * levels[j] - k * VREF * gain / 4
        residue = sign * ideal + errors_mv[j] * 1e-3
        residue = max(-2 * clip, min(2 * clip, residue))
        if local < 120:
            residue = 0.0
        held = bits if local >= 100 else (code(levels[j - 1]) if j > 0 else [False] * 6)
        row = [t, VCM + vin / 2, VCM - vin / 2, phi1a, ph2ao, VCM + residue / 2, VCM - residue / 2,
               *(VDD if b else 0.0 for b in held), -current]
        rows.append(row)
    return rows


def write(name, rows, names=NAMES):
    text = " ".join(names) + "\n" + "".join(" ".join(f"{v:.7g}" for v in row) + "\n" for row in rows)
    (HERE / name).write_text(text)


LEVELS = [-0.335, -0.1, 0.035, 0.2, 0.4, 0.45]
ERRORS = [0.5, -1.2, 0.3, 1.0, -0.2, 0.0]

if __name__ == "__main__":
    write("stage_good.txt", record(LEVELS, ERRORS))
    write("stage_worst_first.txt", record(LEVELS, [-1.2, 0.5, 0.3, 1.0, -0.2, 0.0]))
    write("stage_worst_last.txt", record(LEVELS, [0.5, 0.3, 1.0, -0.2, -1.3, 0.0]))
    write("stage_half_gain.txt", record(LEVELS, [0.0] * 6, gain=2.0))
    write("stage_sign.txt", record(LEVELS, [0.0] * 6, sign=-1.0))
    write("stage_wrong_bit.txt", record(LEVELS, [0.0] * 6, flip_bit=(2, 3)))
    write("stage_on_threshold_up.txt", record([0.05, 0.2], [0.3, 0.0], flip_bit=(0, 3)))
    write("stage_on_threshold_down.txt", record([0.05, 0.2], [0.3, 0.0]))
    write("stage_over_limit.txt", record(LEVELS, [0.0, 0.0, 1.7, 0.0, 0.0, 0.0]))
    write("stage_double_current.txt", record(LEVELS, ERRORS, current=500e-6))
    rows = record(LEVELS, ERRORS)
    write("stage_missing_column.txt", [row[:-1] for row in rows], NAMES[:-1])
    garbled = record(LEVELS, ERRORS)
    write("stage_garbled.txt", garbled)
    text = (HERE / "stage_garbled.txt").read_text().splitlines()
    words = text[20].split()
    words[5] = words[5] + "x"
    text[20] = " ".join(words)
    (HERE / "stage_garbled.txt").write_text("\n".join(text) + "\n")
    (HERE / "stage_empty.txt").write_text("")
