#!/usr/bin/env python3
"""Peak residue of a near-Nyquist bench record, judged against the stage's own code."""
import argparse
import sys
from pathlib import Path

import stage_measure as stage

COLUMNS = stage.COLUMNS[:-1]
FULL_SCALE_REACH = 0.38


def measure(data, vdd, expected_conversions):
    judged = [stage.judge(c) for c in stage.conversions(data, vdd)]
    if len(judged) != expected_conversions:
        raise stage.RecordError(f"{len(judged)} conversions found, {expected_conversions} expected")

    # A sine that never nears full scale would pass the peak row for nothing.
    vins = [c["vin"] for c in judged]
    if max(vins) < FULL_SCALE_REACH or min(vins) > -FULL_SCALE_REACH:
        raise stage.RecordError(f"input spans {min(vins) * 1e3:+.1f} to {max(vins) * 1e3:+.1f} mV, "
                                f"not near full scale")

    for c in judged:
        c["deviation_mv"] = (c["residue"] - c["ideal"]) * 1e3
    return dict(
        conversions=judged,
        residue_peak_mv=max(abs(c["residue"]) for c in judged) * 1e3,
        deviation_mv=max(abs(c["deviation_mv"]) for c in judged),
        code_misses=sum(c["wrong_bits"] for c in judged),
    )


def report(result, out):
    for number, c in enumerate(result["conversions"]):
        bits = "".join("1" if b else "0" for b in reversed(c["bits"]))
        out.write(f"conversion {number}: vin {c['vin'] * 1e3:+.2f} mV code {bits} "
                  f"residue {c['residue'] * 1e3:+.2f} mV from ideal {c['deviation_mv']:+.3f} mV\n")
    out.write(f"conversions = {len(result['conversions'])}\n")
    out.write(f"residue_peak_mv = {result['residue_peak_mv']:.3f}\n")
    out.write(f"deviation_mv = {result['deviation_mv']:.4f}\n")
    out.write(f"code_misses = {result['code_misses']}\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Judge a near-Nyquist bench record.")
    parser.add_argument("record", nargs="?", help="default: near_nyquist.txt in $SIGNOFF_DIR")
    parser.add_argument("--expect", type=int, required=True, help="number of conversions the bench makes")
    args = parser.parse_args(argv[1:])
    path = Path(args.record) if args.record else stage.record_path([], "near_nyquist.txt")
    return stage.judge_record("nyquist_measure", path, COLUMNS,
                              lambda data, vdd: measure(data, vdd, args.expect), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
