#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HEADER = ("points", "signal_bin", "bits")
LEAST_POINTS = 64

# A neighbour of the signal bin stands above the floor by this factor only when the sine leaks. Noise bins are
# exponentially distributed, so a noise bin this high has a chance of about exp(-30).
LEAKAGE_FACTOR = 30.0


class RecordError(Exception):
    pass


# RECORD
def read_record(path):
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    lines = [words for words in lines if words]
    if len(lines) < len(HEADER):
        raise RecordError(f"{path}: no header")

    header = {}
    for number, (words, name) in enumerate(zip(lines, HEADER), start=1):
        if len(words) != 2 or words[0] != name:
            raise RecordError(f"{path}: header line {number} is not '{name} N'")
        try:
            header[name] = int(words[1])
        except ValueError:
            raise RecordError(f"{path}: {name} is not an integer") from None

    points, signal_bin, bits = (header[name] for name in HEADER)
    if points < LEAST_POINTS or points % 2:
        raise RecordError(f"{path}: {points} points, an even number of at least {LEAST_POINTS} expected")
    if not 1 <= bits <= 24:
        raise RecordError(f"{path}: {bits} bits")
    if not 0 < signal_bin < points // 2:
        raise RecordError(f"{path}: signal bin {signal_bin} outside 1 to {points // 2 - 1}")
    if math.gcd(signal_bin, points) != 1:
        raise RecordError(f"{path}: signal bin {signal_bin} shares a factor with {points} points, "
                          f"so the record repeats its phases")

    codes = []
    for number, words in enumerate(lines[len(HEADER):], start=len(HEADER) + 1):
        if len(words) != 1:
            raise RecordError(f"{path}: code {number - len(HEADER)} has {len(words)} fields")
        try:
            code = int(words[0])
        except ValueError:
            raise RecordError(f"{path}: code {number - len(HEADER)} is not an integer ({words[0]})") from None
        if not 0 <= code < 2 ** bits:
            raise RecordError(f"{path}: code {number - len(HEADER)} is {code}, outside {bits} bits")
        codes.append(code)
    if len(codes) != points:
        raise RecordError(f"{path}: {len(codes)} codes, header names {points}")
    return dict(header, codes=np.array(codes, dtype=float))


# SPECTRUM
def measure(record):
    points, signal_bin, bits = (record[name] for name in HEADER)
    codes = record["codes"]
    spectrum = np.abs(np.fft.fft(codes - codes.mean())) ** 2
    half = spectrum[1:points // 2 + 1]

    peak = int(np.argmax(half)) + 1
    if peak != signal_bin:
        raise RecordError(f"largest tone in bin {peak}, the record names bin {signal_bin}")

    signal = 2 * spectrum[signal_bin]
    noise = spectrum.sum() - signal
    if noise <= 0:
        raise RecordError("no noise or distortion at all")

    # The floor is the median bin of the one-sided spectrum without the signal and its neighbours, scaled to
    # the mean of an exponential distribution.
    others = np.delete(half, [b - 1 for b in (signal_bin - 1, signal_bin, signal_bin + 1) if b > 0])
    floor = np.median(others) / math.log(2)
    neighbour = max(spectrum[signal_bin - 1], spectrum[signal_bin + 1])
    if neighbour > LEAKAGE_FACTOR * floor:
        raise RecordError(f"signal leaks into its neighbours ({10 * math.log10(neighbour / floor):.1f} dB "
                          f"over the floor), so the record is not coherent at bin {signal_bin}")

    full_scale = (2 ** (bits - 1)) ** 2 / 2
    sndr_db = 10 * math.log10(signal / noise)
    return dict(
        points=points,
        signal_bin=signal_bin,
        signal_dbfs=10 * math.log10(signal / points ** 2 / full_scale),
        sndr_db=sndr_db,
        enob=(sndr_db - 1.76) / 6.02,
    )


def report(result, out):
    out.write(f"points = {result['points']}\n")
    out.write(f"signal_bin = {result['signal_bin']}\n")
    out.write(f"signal_dbfs = {result['signal_dbfs']:.3f}\n")
    out.write(f"sndr_db = {result['sndr_db']:.3f}\n")
    out.write(f"enob = {result['enob']:.3f}\n")


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of a coherent sine record of output codes.")
    parser.add_argument("record", nargs="?", help="default: adc_codes.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv[1:])
    path = Path(args.record) if args.record else Path(os.environ.get("SIGNOFF_DIR", ".")) / "adc_codes.txt"
    try:
        result = measure(read_record(path))
    except (RecordError, OSError) as error:
        sys.stderr.write(f"sndr: {error}\n")
        return 1
    report(result, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
