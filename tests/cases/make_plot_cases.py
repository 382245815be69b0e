#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

HERE = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
sys.path.insert(0, str(Path(__file__).parent))

import make_sndr_cases as sndr  # noqa: E402
import make_stage_cases as stage  # noqa: E402

# The typical corner and the Monte Carlo samples reuse stage_good.txt,
# mismatch_centred.txt and mismatch_outward_above.txt.
STAGE_ERRORS_MV = dict(ss_cold=[1.4, -0.6, 0.9, -1.1, 0.7, 0.0],
                       ff_hot=[-0.3, 0.8, -1.5, 0.2, 1.2, 0.0])
SPECTRUM_POINTS = 256
SPECTRUM_BINS = dict(tt=53, ss_cold=101)

if __name__ == "__main__":
    stage.HERE = sndr.HERE = HERE

    # STAGE RUNS
    for corner, errors in STAGE_ERRORS_MV.items():
        stage.write(f"plot_stage_{corner}.txt", stage.record(stage.LEVELS, errors))

    # CONVERTER CODES
    # Half an LSB of noise fills the bins that a quantised sine alone leaves empty.
    random = np.random.default_rng(20261221)
    for corner, signal_bin in SPECTRUM_BINS.items():
        wave = sndr.sine(signal_bin, sndr.FULL_SCALE * 10 ** (-1 / 20), SPECTRUM_POINTS)
        wave += random.normal(0, 0.5, SPECTRUM_POINTS)
        sndr.write(f"plot_codes_{corner}.txt", sndr.quantise(wave), signal_bin, SPECTRUM_POINTS)
