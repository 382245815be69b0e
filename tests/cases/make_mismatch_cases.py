#!/usr/bin/env python3
"""Write the synthetic mismatch records that tests/test_mismatch_measure.py reads."""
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


def search(offsets):
    """The bench's own search: 40 mV either side of each threshold, full scale, then one outward probe."""
    trips = [t + o for t, o in zip(THRESHOLDS, offsets)]
    below = [t - 0.04 > trip for t, trip in zip(THRESHOLDS, trips)]
    above = [t + 0.04 > trip for t, trip in zip(THRESHOLDS, trips)]
    levels = [t - 0.04 for t in THRESHOLDS] + [t + 0.04 for t in THRESHOLDS] + [0.395, -0.395]
    unbracketed = [c for c in range(6) if below[c] == above[c]]
    if unbracketed:
        c = unbracketed[0]
        levels.append(THRESHOLDS[c] - 0.08 if below[c] else THRESHOLDS[c] + 0.08)
    return levels


def record(offsets, full_scale_errors=(0.0, 0.0)):
    levels = search(offsets)
    trips = [t + o for t, o in zip(THRESHOLDS, offsets)]
    rows = []
    for n in [200 * j + local for j in range(len(levels)) for local in LOCALS]:
        j = min(int(n // 200), len(levels) - 1)
        local = n - 200 * j
        vin = levels[j] if local >= 50 else (levels[j - 1] if j > 0 else 0.0)
        bits = [levels[j] > trip for trip in trips]
        extra = full_scale_errors[j - 12] if j in (12, 13) else 0.0
        residue = 4 * levels[j] - (sum(bits) - 3) * VREF + extra if local >= 120 else 0.0
        previous = [levels[j - 1] > trip for trip in trips] if j > 0 else [False] * 6
        held = bits if local >= 100 else previous
        rows.append([n * 1e-9, VCM + vin / 2, VCM - vin / 2, VDD if local < 96 else 0.0,
                     VDD if 100 <= local < 190 else 0.0, VCM + residue / 2, VCM - residue / 2,
                     *(VDD if b else 0.0 for b in held), -250e-6])
    return rows


def write(name, rows):
    text = " ".join(NAMES) + "\n" + "".join(" ".join(f"{v:.7g}" for v in row) + "\n" for row in rows)
    (HERE / name).write_text(text)


if __name__ == "__main__":
    write("mismatch_centred.txt", record([0.0] * 6))
    write("mismatch_outward_above.txt", record([0.0, 0.0, 0.0, 0.045, 0.0, 0.0]))
    write("mismatch_outward_below.txt", record([0.0, 0.0, -0.045, 0.0, 0.0, 0.0]))
    write("mismatch_positive_worse.txt", record([0.0] * 6, (0.01, -0.004)))
    write("mismatch_negative_worse.txt", record([0.0] * 6, (0.004, -0.01)))
    write("mismatch_short.txt", record([0.0] * 6)[:-30])
