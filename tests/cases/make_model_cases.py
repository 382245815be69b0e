#!/usr/bin/env python3
"""Writes the forced-code MDAC records of tests/test_model_measure.py (python3 make_model_cases.py [FOLDER])."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
PERIOD = 200.0
FIRST_FALL = 301.0
PHI1A_DELAY = 1.5
PHI2_DELAY = 4.0
PH2AO_DELAY = 1.0
PH2O_DELAY = 2.0
RAMP = 20.0
CONVERSIONS = 8

# The residue line of each code c: gain 3.99 + 0.001 c and offset (c - 3) x 0.1 mV.
GAINS = [3.99 + 0.001 * c for c in range(7)]
OFFSETS = [(c - 3) * 1e-4 for c in range(7)]
LOW = (0.0, -0.390, -0.235, -0.135, -0.035, 0.065, 0.165, 0.280)
HIGH = (0.0, -0.280, -0.165, -0.065, 0.045, 0.135, 0.235, 0.390)
CODES = (3, 0, 1, 2, 3, 4, 5, 6)

COLUMNS = ("time", "v(clk)", "v(vinp_source)", "v(vinn_source)", "v(phi1a)", "v(phi2)", "v(ph2o)", "v(ph2ao)",
           "v(resp)", "v(resn)", *(f"v(q{i})" for i in range(6)))


def residue(level, code):
    return GAINS[code] * (level - (code - 3) * 0.1) + OFFSETS[code]


def step(edges, at, low, high, rise=0.2):
    """A signal that is low before at and high after, as breakpoints."""
    edges.append((at, low))
    edges.append((at + rise, high))


def record(levels, codes):
    signals = {name: [] for name in COLUMNS[1:]}
    for n in range(CONVERSIONS):
        fall = FIRST_FALL + n * PERIOD
        rise = fall + PERIOD / 2
        step(signals["v(clk)"], fall - PERIOD / 2, 0.0, VDD)
        step(signals["v(clk)"], fall, VDD, 0.0)
        step(signals["v(phi1a)"], fall - PERIOD / 2 + 3, 0.0, VDD)
        step(signals["v(phi1a)"], fall + PHI1A_DELAY, VDD, 0.0)
        step(signals["v(phi2)"], fall + PHI2_DELAY, 0.0, VDD)
        step(signals["v(phi2)"], rise + PH2O_DELAY, VDD, 0.0)
        step(signals["v(ph2o)"], fall + PHI2_DELAY, 0.0, VDD)
        step(signals["v(ph2o)"], rise + PH2O_DELAY, VDD, 0.0)
        step(signals["v(ph2ao)"], fall + PHI2_DELAY, 0.0, VDD)
        step(signals["v(ph2ao)"], rise + PH2AO_DELAY, VDD, 0.0)
        previous = levels[n - 1] if n else levels[0]
        step(signals["v(vinp_source)"], fall - 50, 0.55 + previous / 2, 0.55 + levels[n] / 2, rise=1.0)
        step(signals["v(vinn_source)"], fall - 50, 0.55 - previous / 2, 0.55 - levels[n] / 2, rise=1.0)
        final = residue(levels[n], codes[n])
        step(signals["v(resp)"], fall + PHI2_DELAY, 0.55, 0.55 + final / 2, rise=RAMP)
        step(signals["v(resp)"], rise + PH2O_DELAY, 0.55 + final / 2, 0.55)
        step(signals["v(resn)"], fall + PHI2_DELAY, 0.55, 0.55 - final / 2, rise=RAMP)
        step(signals["v(resn)"], rise + PH2O_DELAY, 0.55 - final / 2, 0.55)
        for bit in range(6):
            high = VDD if bit < codes[n] else 0.0
            step(signals[f"v(q{bit})"], fall + 7, 0.0, high)
            step(signals[f"v(q{bit})"], rise + 5, high, 0.0)
    step(signals["v(clk)"], FIRST_FALL + CONVERSIONS * PERIOD - PERIOD / 2, 0.0, VDD)
    times = sorted({t for edges in signals.values() for t, _ in edges} | {0.0, 1805.0})
    lines = [" ".join(COLUMNS)]
    for t in times:
        lines.append(" ".join([f"{t * 1e-9:.6e}"] + [f"{value_at(signals[name], t):.7f}" for name in COLUMNS[1:]]))
    return "\n".join(lines) + "\n"


def value_at(edges, t):
    """Piecewise-linear through the breakpoints, constant outside them."""
    edges = sorted(edges)
    if t <= edges[0][0]:
        return edges[0][1]
    for (t0, v0), (t1, v1) in zip(edges, edges[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return edges[-1][1]


def main(folder):
    (folder / "model_mdac_low.txt").write_text(record(LOW, CODES))
    (folder / "model_mdac_high.txt").write_text(record(HIGH, CODES))
    # The second deck forces code 2 where code 3 belongs, so code 3 comes once.
    (folder / "model_mdac_code_twice.txt").write_text(record(HIGH, (3, 0, 1, 2, 2, 4, 5, 6)))
    good = (folder / "model_mdac_low.txt").read_text().splitlines()
    good[40] = good[40].replace("0.", "O.", 1)
    (folder / "model_mdac_garbled.txt").write_text("\n".join(good) + "\n")
    (folder / "model_residues_garbled.txt").write_text("402.1 0.0123 0001\n")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
