#!/usr/bin/env python3
"""Write the synthetic supply-ramp wake records that tests/test_wake_ramp_measure.py reads."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_wake_cases as wake_cases  # noqa: E402

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
VDD = wake_cases.VDD
NAMES = [*wake_cases.NAMES, "v(ph2o)", "v(vdd)"]
READY = NAMES.index("v(ready)")
PHI1A = NAMES.index("v(xdut.phi1a)")
PH2AO = NAMES.index("v(ph2ao)")
RAMP_NS = (10, 210)


def supply(n, final=VDD):
    start, end = RAMP_NS
    return final * min(1.0, max(0.0, (n - start) / (end - start)))


def record(first_error_mv=1.3, enable_ns=450, ready_ns=1650, end_ns=2400, final=VDD, ready_in_ramp=False,
           stuck=None):
    """One wake with the supply ramped from 10 to 210 ns while enable is low.

    Every level follows the ramp until 210 ns, so the code bits pass through mid-rail
    there without counting, and the phases are parked until enable. stuck: (column,
    level, from_ns, to_ns) holds one output at a level over that span.
    """
    rows = wake_cases.record([(enable_ns, end_ns + 1)], [(ready_ns, end_ns + 1)], [first_error_mv], end_ns)
    result = []
    for row in rows:
        n = row[0] * 1e9
        fraction = supply(n, final) / VDD
        levels = [v * fraction for v in row[1:]]
        if n < enable_ns:
            levels[PHI1A - 1] = supply(n, final)
            levels[PH2AO - 1] = 0.0
        if ready_in_ramp and n < 250:
            levels[READY - 1] = supply(n, final)
        ph2o = levels[NAMES.index("v(ph2ao)") - 1]
        values = [row[0], *levels, ph2o, supply(n, final)]
        if stuck is not None:
            column, level, start, end = stuck
            if start <= n <= end:
                values[NAMES.index(column)] = level
        result.append(values)
    return result


def write(name, rows, names=NAMES):
    wake_cases.HERE = HERE
    wake_cases.write(name, rows, names)


if __name__ == "__main__":
    write("ramp_good.txt", record())
    write("ramp_negative_error.txt", record(first_error_mv=-0.9))
    write("ramp_ready_in_ramp.txt", record(ready_in_ramp=True))
    write("ramp_unknown_code_bit.txt", record(stuck=("v(d3)", 0.6, 300, 400)))
    write("ramp_unknown_ph2o.txt", record(stuck=("v(ph2o)", 0.3, 280, 300)))
    write("ramp_ph2o_in_ramp.txt", record(stuck=("v(ph2o)", 0.7, 100, 110)))
    write("ramp_unknown_in_ramp.txt", record(stuck=("v(d3)", 0.6, 100, 200)))
    write("ramp_unknown_after_enable.txt", record(stuck=("v(d3)", 0.6, 460, 600)))
    write("ramp_wrong_bit.txt", record(stuck=("v(d5)", 0.0, 1700, 1795)))
    write("ramp_low_supply.txt", record(final=0.9 * VDD))
    write("ramp_early_enable.txt", record(enable_ns=150))
    write("ramp_never_ready.txt", record(ready_ns=2500))
    rows = record()
    write("ramp_missing_column.txt", [row[:-1] for row in rows], NAMES[:-1])
    write("ramp_garbled.txt", rows)
    text = (HERE / "ramp_garbled.txt").read_text().splitlines()
    text[40] = " ".join(text[40].split()[:-2])
    (HERE / "ramp_garbled.txt").write_text("\n".join(text) + "\n")
