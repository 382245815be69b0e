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
    # The search shows only that each trip lies between the nearest conversions
    # either side of it. The residue at a trip is bounded by the larger residue
    # of those two, plus the ideal gain of 4 across the bracket. Any conversion
    # may close a bracket, the outward probe and full scale too.
    brackets, bounds = [], []
    for comparator in range(6):
        below, above = bracket(converted, comparator)
        gap = above["vin"] - below["vin"]
        threshold = stage.THRESHOLDS[comparator]
        brackets.append((below["vin"] - threshold, above["vin"] - threshold))
        bounds.append(max(abs(above["residue"]), abs(below["residue"])) + 4 * gap)

    residues = [abs(c["residue"]) for c in converted if abs(c["vin"]) <= stage.FULL_SCALE + stage.FULL_SCALE_TOLERANCE]
    peak = max(residues + bounds)
    return dict(conversions=converted, trip_brackets=brackets, trip_bounds=bounds, residue_peak_mv=peak * 1e3)


def bracket(converted, comparator):
    """The highest conversion that left the bit low and the lowest that set it."""
    above = [c for c in converted if c["bits"][comparator]]
    below = [c for c in converted if not c["bits"][comparator]]
    if not above or not below:
        raise stage.RecordError(f"comparator {comparator}: trip not bracketed by the search")
    nearest_above = min(above, key=lambda c: c["vin"])
    nearest_below = max(below, key=lambda c: c["vin"])
    if nearest_above["vin"] < nearest_below["vin"]:
        raise stage.RecordError(f"comparator {comparator}: decisions not monotonic in the input")
    return nearest_below, nearest_above


def report(result, out):
    for comparator, (low, high) in enumerate(result["trip_brackets"]):
        bound = result["trip_bounds"][comparator]
        out.write(f"comparator {comparator}: trip between {low * 1e3:+.2f} and {high * 1e3:+.2f} mV "
                  f"from its threshold, residue there at most {bound * 1e3:.1f} mV\n")
    out.write(f"residue_peak_mv = {result['residue_peak_mv']:.3f}\n")


def main(argv):
    path = stage.record_path(argv, "mismatch.txt")
    return stage.judge_record("mismatch_measure", path, stage.COLUMNS, measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
