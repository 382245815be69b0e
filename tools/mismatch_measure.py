#!/usr/bin/env python3
"""Largest residue of the mismatch bench's trip search."""
import sys

import stage_measure as stage

SEARCH_CONVERSIONS = 12
CONVERSIONS = (SEARCH_CONVERSIONS + 2, SEARCH_CONVERSIONS + 3)


def measure(data, vdd):
    converted = stage.conversions(data, vdd)
    if len(converted) not in CONVERSIONS:
        raise stage.RecordError(f"{len(converted)} conversions found, {CONVERSIONS[0]} or {CONVERSIONS[1]} expected")

    # TRIP BRACKETS
    # The residue at a trip is bounded by the larger residue of the two
    # conversions that bracket it, plus the ideal gain of 4 across the bracket.
    # Any conversion may close a bracket, the outward probe and full scale too.
    trips, brackets, bounds = [], [], []
    for comparator in range(6):
        above = [c for c in converted if c["bits"][comparator]]
        below = [c for c in converted if not c["bits"][comparator]]
        if not above or not below:
            raise stage.RecordError(f"comparator {comparator}: trip not bracketed by the search")
        nearest_above = min(above, key=lambda p: p["vin"])
        nearest_below = max(below, key=lambda p: p["vin"])
        gap = nearest_above["vin"] - nearest_below["vin"]
        if gap < 0:
            raise stage.RecordError(f"comparator {comparator}: decisions not monotonic in the input")
        trips.append(nearest_below["vin"] + gap / 2 - stage.THRESHOLDS[comparator])
        brackets.append((nearest_below["vin"] - stage.THRESHOLDS[comparator],
                         nearest_above["vin"] - stage.THRESHOLDS[comparator]))
        bounds.append(max(abs(nearest_above["residue"]), abs(nearest_below["residue"])) + 4 * gap)

    residues = [abs(c["residue"]) for c in converted if abs(c["vin"]) <= stage.FULL_SCALE + stage.FULL_SCALE_TOLERANCE]
    peak = max(residues + bounds)
    return dict(conversions=converted, trip_offsets=trips, trip_brackets=brackets, trip_bounds=bounds,
                residue_peak_mv=peak * 1e3)


def report(result, out):
    for comparator, offset in enumerate(result["trip_offsets"]):
        bound = result["trip_bounds"][comparator]
        out.write(f"comparator {comparator}: trip {offset * 1e3:+.2f} mV from its threshold, "
                  f"residue there at most {bound * 1e3:.1f} mV\n")
    out.write(f"trip_offset_peak_mv = {max(abs(t) for t in result['trip_offsets']) * 1e3:.3f}\n")
    out.write(f"residue_peak_mv = {result['residue_peak_mv']:.3f}\n")


def main(argv):
    path = stage.record_path(argv, "mismatch.txt")
    return stage.judge_record("mismatch_measure", path, stage.COLUMNS, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
