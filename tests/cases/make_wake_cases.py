#!/usr/bin/env python3
"""Write the synthetic wake records that tests/test_wake_measure.py reads."""
import sys
from pathlib import Path

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
VDD = 1.2
VCM = 0.55
VIN = 0.38
IDEAL = 4 * VIN - 3 * 0.4
# Breakpoints of each 200 ns conversion, with the ready and enable edges of the
# cases below; the measurement interpolates between them.
LOCALS = (0, 0.01, 49.99, 50, 95.99, 96, 99.99, 100, 109.99, 110, 189.99, 190, 199.99)
NAMES = ["time", "v(enable)", "v(ready)", "v(vinp)", "v(vinn)", "v(xdut.phi1a)", "v(ph2ao)",
         "v(resp)", "v(resn)", *(f"v(d{i})" for i in range(6))]


def record(enables, readies, first_errors_mv, end_ns, other_error_mv=5.0, ready_cm_mv=0.0):
    """Conversions every 200 ns (track 0-96 ns, hold 100-190 ns).

    enables: (rise, fall) in ns; readies: (rise, fall) in ns. The first
    conversion sampled after each ready rise carries its own error; every other
    conversion carries other_error_mv, so picking the wrong one shows.
    """
    firsts = {}
    for (rise, _), error in zip(readies, first_errors_mv):
        index = (rise // 200) + (0 if rise % 200 < 96 else 1)
        firsts[index] = error
    rows = []
    for n in [200 * j + local for j in range(end_ns // 200 + 1) for local in LOCALS if 200 * j + local <= end_ns]:
        j, local = divmod(n, 200)
        j = int(j)
        enable = any(a <= n < b for a, b in enables)
        ready = any(a <= n < b for a, b in readies)
        phi1a = VDD if local < 96 else 0.0
        ph2ao = VDD if 100 <= local < 190 else 0.0
        error = firsts.get(j, other_error_mv)
        residue = IDEAL + error * 1e-3 if local >= 110 else 0.0
        common = VCM + ready_cm_mv * 1e-3
        rows.append([n * 1e-9, VDD if enable else 0.0, VDD if ready else 0.0, VCM + VIN / 2, VCM - VIN / 2,
                     phi1a, ph2ao, common + residue / 2, common - residue / 2, *([VDD] * 6)])
    return rows


def write(name, rows, names=NAMES):
    text = " ".join(names) + "\n" + "".join(" ".join(f"{v:.7g}" for v in row) + "\n" for row in rows)
    (HERE / name).write_text(text)


if __name__ == "__main__":
    write("wake_fast_first.txt", record([(100, 2000), (2200, 4200)], [(1600, 2000), (3800, 4200)], [0.4, -0.9], 4200))
    write("wake_slow_first.txt", record([(100, 2000), (2200, 4200)], [(1700, 2000), (3700, 4200)], [-0.9, 0.4], 4200))
    write("wake_false_ready.txt", record([(100, 2000), (2200, 4200)], [(1600, 2100), (3800, 4200)], [0.4, -0.9], 4200))
    write("wake_never_ready.txt", record([(100, 2400), (2600, 4800)], [(4200, 4800)], [0.2], 4800))
    write("wake_common_mode.txt", record([(100, 2000)], [(1600, 2000)], [0.4], 2000, ready_cm_mv=3.0))
    rows = record([(100, 2000)], [(1600, 2000)], [0.4], 2000)
    write("wake_missing_column.txt", [row[:2] + row[3:] for row in rows], NAMES[:2] + NAMES[3:])
