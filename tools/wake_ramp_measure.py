#!/usr/bin/env python3
"""False ready, unknown outputs and first residue of a supply-ramp wake record."""
import sys

import stage_measure as stage
import wake_measure as wake

OUTPUTS = ("v(ready)", *(f"v(d{i})" for i in range(6)), "v(ph2o)", "v(ph2ao)")
COLUMNS = (*wake.COLUMNS, "v(ph2o)", "v(vdd)")
SETTLED = 0.999
SETTLE_S = 20e-9
LOW, HIGH = 0.2, 0.8
RAMP_FLOOR = 0.4
PULSED = ("v(ready)", "v(ph2o)", "v(ph2ao)")


def ramp_end(time, supply, vdd):
    for t, v in zip(time, supply):
        if v >= SETTLED * vdd:
            return t
    raise stage.RecordError(f"supply never reaches {SETTLED * vdd:.4f} V")


def measure(data, vdd):
    time = data["time"]
    settled = ramp_end(time, data["v(vdd)"], vdd) + SETTLE_S
    rises = stage.rising_edges(time, data["v(enable)"], vdd / 2)
    if not rises:
        raise stage.RecordError("enable never rises")
    if stage.value_at(time, data["v(enable)"], settled) > vdd / 2 or rises[0] <= settled:
        raise stage.RecordError("enable rises before the supply has settled")

    # OUTPUTS WHILE DISABLED
    window = [k for k, t in enumerate(time) if settled <= t < rises[0]]
    if len(window) < 2:
        raise stage.RecordError("no points between the settled supply and enable")
    unknown = []
    for name in OUTPUTS:
        levels = [data[name][k] for k in window]
        if any(LOW * vdd < v < HIGH * vdd for v in levels):
            unknown.append(name)

    # OUTPUTS HIGH DURING THE RAMP
    # Reported only: once the supply passes 40% of its final level, an output above
    # half of the supply at that instant reads as high to logic on the same supply.
    ramp_highs = []
    for name in PULSED:
        high = [k for k, t in enumerate(time) if t < settled and data["v(vdd)"][k] >= RAMP_FLOOR * vdd
                and data[name][k] > data["v(vdd)"][k] / 2]
        if high:
            ramp_highs.append((name, time[high[0]], time[high[-1]], data["v(vdd)"][high[0]], data["v(vdd)"][high[-1]]))

    result = wake.measure(data, vdd)
    result.update(settled_us=settled * 1e6, unknown=unknown, unknown_outputs=len(unknown), ramp_highs=ramp_highs)
    return result


def report(result, out):
    wake_up = result["wakes"][0]
    out.write(f"supply settled at {result['settled_us']:.3f} us\n")
    for name, start, end, low, high in result["ramp_highs"]:
        out.write(f"high during the ramp: {name} from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                  f"vdd {low:.3f} to {high:.3f} V\n")
    for name in result["unknown"]:
        out.write(f"unknown level while disabled: {name}\n")
    if wake_up["error_mv"] is None:
        out.write(f"no ready within {wake_up['ready_us']:.3f} us of enable\n")
    else:
        out.write(f"ready {wake_up['ready_us']:.3f} us after enable, first residue error "
                  f"{wake_up['error_mv']:+.3f} mV, common mode {wake_up['vocm_mv']:+.2f} mV\n")
    out.write(f"ready_us = {result['ready_us']:.4f}\n")
    out.write(f"false_ready = {result['false_ready']}\n")
    out.write(f"unknown_outputs = {result['unknown_outputs']}\n")
    out.write(f"first_residue_error_mv = {result['first_residue_error_mv']:.4f}\n")
    out.write(f"first_code_misses = {result['first_code_misses']}\n")


def main(argv):
    path = stage.record_path(argv, "wake_ramp.txt")
    return stage.judge_record("wake_ramp_measure", path, COLUMNS, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
