#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent

POINTS = 1024
SIGNAL_BIN = 491
BITS = 10
FULL_SCALE = 2 ** (BITS - 1) - 0.5

# The ideal record is as long as the converter's, because a shorter one repeats fewer phases and its
# quantisation noise strays about 0.1 dB from the textbook figure.
LONG_POINTS = 4096
LONG_SIGNAL_BIN = 2039


def sine(cycles, amplitude=FULL_SCALE, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * math.pi * cycles * n / points + 0.3)


def quantise(wave):
    return np.clip(np.round(FULL_SCALE + wave), 0, 2 ** BITS - 1).astype(int)


def write(name, codes, signal_bin=SIGNAL_BIN, points=POINTS, header=None):
    lines = header if header is not None else [f"points {points}", f"signal_bin {signal_bin}", f"bits {BITS}"]
    lines = lines + [str(code) for code in codes]
    (HERE / name).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    random = np.random.default_rng(20261221)
    ideal = quantise(sine(SIGNAL_BIN))

    # KNOWN ANSWERS
    write("sndr_ideal.txt", quantise(sine(LONG_SIGNAL_BIN, points=LONG_POINTS)), LONG_SIGNAL_BIN, LONG_POINTS)
    write("sndr_minus_one_dbfs.txt", quantise(sine(SIGNAL_BIN, FULL_SCALE * 10 ** (-1 / 20))))
    write("sndr_noise_1lsb.txt", quantise(sine(SIGNAL_BIN) + random.normal(0, 1.0, POINTS)))
    write("sndr_noise_2lsb.txt", quantise(sine(SIGNAL_BIN) + random.normal(0, 2.0, POINTS)))
    third = sine(3 * SIGNAL_BIN, FULL_SCALE * 10 ** (-50 / 20))
    write("sndr_third_harmonic.txt", quantise(sine(SIGNAL_BIN, FULL_SCALE * (1 - 10 ** (-50 / 20))) + third))

    # REFUSED RECORDS
    write("sndr_bin_below.txt", quantise(sine(SIGNAL_BIN - 2)))
    write("sndr_bin_above.txt", quantise(sine(SIGNAL_BIN + 2)))
    write("sndr_off_bin.txt", quantise(sine(SIGNAL_BIN + 0.3)))
    write("sndr_slight_drift.txt", quantise(sine(SIGNAL_BIN + 0.002)))
    write("sndr_shared_factor.txt", quantise(sine(SIGNAL_BIN + 1)), signal_bin=SIGNAL_BIN + 1)
    write("sndr_flat.txt", np.full(POINTS, 512))

    # BROKEN RECORDS
    write("sndr_short.txt", ideal[:-24])
    write("sndr_long.txt", np.concatenate([ideal, ideal[:8]]))
    write("sndr_no_header.txt", ideal, header=[])
    write("sndr_bad_header.txt", ideal, header=[f"points {POINTS}", "bits 10", f"signal_bin {SIGNAL_BIN}"])
    write("sndr_out_of_range.txt", np.where(np.arange(POINTS) == 77, 1024, ideal))
    write("sndr_empty.txt", [], header=[])
    write("sndr_garbled.txt", ideal)
    lines = (HERE / "sndr_garbled.txt").read_text().splitlines()
    lines[100] = "x"
    (HERE / "sndr_garbled.txt").write_text("\n".join(lines) + "\n")
