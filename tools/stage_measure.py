#!/usr/bin/env python3
"""Misses, residue error and power of a stage bench record."""
import argparse
import math
import os
import sys
from pathlib import Path

VREF = 0.4
FULL_SCALE = 0.4
THRESHOLDS = (-0.25, -0.15, -0.05, 0.05, 0.15, 0.25)
RESIDUE_LIMIT_MV = 1.6
ON_THRESHOLD = 0.002
FULL_SCALE_TOLERANCE = 0.001

SAMPLE = "v(xdut.phi1a)"
JUDGE = "v(ph2ao)"
COLUMNS = ("time", "v(vinp)", "v(vinn)", SAMPLE, JUDGE, "v(resp)", "v(resn)",
           *(f"v(d{i})" for i in range(6)), "vdd#branch")


class RecordError(Exception):
    pass


# RECORD
def read_record(path, columns=COLUMNS):
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0].split()
    missing = [c for c in columns if c not in names]
    if missing:
        raise RecordError(f"{path}: missing columns {missing}")
    index = {name: names.index(name) for name in columns}
    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{number}: not finite")
        for name in columns:
            data[name].append(values[index[name]])
    time = data["time"]
    if len(time) < 2:
        raise RecordError(f"{path}: too few points")
    if any(b < a for a, b in zip(time, time[1:])):
        raise RecordError(f"{path}: time runs backwards")
    return data


def value_at(time, values, when):
    if when <= time[0]:
        return values[0]
    for k in range(1, len(time)):
        if time[k] >= when:
            t0, t1 = time[k - 1], time[k]
            if t1 == t0:
                return values[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)
    return values[-1]


def crossings(time, values, level, rising):
    edges = []
    for k in range(1, len(time)):
        v0, v1 = values[k - 1], values[k]
        if (v0 < level <= v1) if rising else (v0 >= level > v1):
            t0, t1 = time[k - 1], time[k]
            edges.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return edges


def falling_edges(time, values, level):
    return crossings(time, values, level, rising=False)


def rising_edges(time, values, level):
    return crossings(time, values, level, rising=True)


# CONVERSIONS
def sample_judge_pairs(time, sample, judge, half):
    """Each falling sampling edge with the next falling end of hold."""
    judges = falling_edges(time, judge, half)
    pairs = []
    for start in falling_edges(time, sample, half):
        later = [t for t in judges if t > start]
        if not later:
            break
        pairs.append((start, later[0]))
    return pairs


def conversions(data, vdd):
    """Pair each sampling edge with the next end of hold."""
    time = data["time"]
    half = vdd / 2
    result = []
    for start, end in sample_judge_pairs(time, data[SAMPLE], data[JUDGE], half):
        vin = value_at(time, data["v(vinp)"], start) - value_at(time, data["v(vinn)"], start)
        residue = value_at(time, data["v(resp)"], end) - value_at(time, data["v(resn)"], end)
        bits = [value_at(time, data[f"v(d{i})"], end) > half for i in range(6)]
        result.append(dict(sample_ns=start * 1e9, end_ns=end * 1e9, vin=vin, residue=residue, bits=bits))
    return result


def judge(conversion):
    # A bit whose threshold lies within 2 mV of the input may go either way; the
    # residue is still judged against the code the stage gave.
    vin = conversion["vin"]
    expected = [None if abs(vin - threshold) < ON_THRESHOLD else vin > threshold for threshold in THRESHOLDS]
    wrong_bits = sum(e is not None and a != e for a, e in zip(conversion["bits"], expected))
    k = sum(conversion["bits"]) - 3
    ideal = 4 * vin - k * VREF
    in_range = abs(vin) <= FULL_SCALE + FULL_SCALE_TOLERANCE
    error_mv = (conversion["residue"] - ideal) * 1e3 if in_range else None
    miss = wrong_bits > 0 or (error_mv is not None and abs(error_mv) > RESIDUE_LIMIT_MV)
    return dict(conversion, expected=expected, wrong_bits=wrong_bits, ideal=ideal, error_mv=error_mv, miss=miss)


def power_mw(data, vdd, start, end):
    """Average supply power between two times, trapezoidal."""
    time, current = data["time"], data["vdd#branch"]
    points = [(t, -i) for t, i in zip(time, current) if start <= t <= end]
    if len(points) < 2:
        raise RecordError("too few points in the power window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    return charge / (points[-1][0] - points[0][0]) * vdd * 1e3


def measure(data, vdd, expected_conversions=None):
    judged = [judge(c) for c in conversions(data, vdd)]
    if not judged:
        raise RecordError("no conversion found")
    if expected_conversions is not None and len(judged) != expected_conversions:
        raise RecordError(f"{len(judged)} conversions found, {expected_conversions} expected")
    errors = [abs(c["error_mv"]) for c in judged if c["error_mv"] is not None]
    if not errors:
        raise RecordError("no conversion inside full scale")
    window = (judged[0]["sample_ns"] * 1e-9, judged[-1]["end_ns"] * 1e-9)
    return dict(
        conversions=judged,
        misses=sum(c["miss"] for c in judged),
        residue_error_mv=max(errors),
        power_mw=power_mw(data, vdd, *window),
    )


def report(result, out):
    for number, c in enumerate(result["conversions"]):
        bits = "".join("1" if b else "0" for b in reversed(c["bits"]))
        error = "over-range" if c["error_mv"] is None else f"{c['error_mv']:+.3f} mV"
        flag = " MISS" if c["miss"] else ""
        out.write(f"conversion {number}: vin {c['vin'] * 1e3:+.2f} mV code {bits} "
                  f"residue {c['residue'] * 1e3:+.2f} mV error {error}{flag}\n")
    out.write(f"misses = {result['misses']}\n")
    out.write(f"residue_error_mv = {result['residue_error_mv']:.4f}\n")
    out.write(f"power_mw = {result['power_mw']:.4f}\n")


def record_path(argv, name):
    """The record named on the command line, else NAME in $SIGNOFF_DIR."""
    return Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def judge_record(program, path, columns, measure_record, report_result):
    """Run one measurement on a record and print its figures; 1 on any failure."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = measure_record(read_record(path, columns), vdd)
    except KeyError:
        sys.stderr.write(f"{program}: SIGNOFF_VDD is not set\n")
        return 1
    except (RecordError, OSError) as error:
        sys.stderr.write(f"{program}: {error}\n")
        return 1
    report_result(result, sys.stdout)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="Judge a stage bench record.")
    parser.add_argument("record", nargs="?", help="default: stage.txt in $SIGNOFF_DIR")
    parser.add_argument("--expect", type=int, help="number of conversions the bench makes")
    args = parser.parse_args(argv[1:])
    path = Path(args.record) if args.record else record_path([], "stage.txt")
    return judge_record("stage_measure", path, COLUMNS, lambda data, vdd: measure(data, vdd, args.expect), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
