#!/usr/bin/env python3
import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

import mismatch_measure
import sndr
import stage_measure as stage

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

STAGE_CORNERS = ("tt", "ss_cold", "ff_hot")
STAGE_CONVERSIONS = 24
MISMATCH_CORNER = "ss_cold"
SAMPLES = 20
ADC_CORNERS = ("tt", "ss_cold")
SAMPLE_RATE_MHZ = 5.0
AFTER_HOLD_NS = 10.0
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
COMPARATOR_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
MISMATCH_LIMIT_MV = 400.0
FLOOR_DBFS = -160.0
OVER_RANGE = 1.15
DPI = 90
PALETTE = 256

FAILURES = (stage.RecordError, sndr.RecordError, OSError, ValueError)


# RUN FOLDERS
def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise stage.RecordError(f"{folder}: no such run folder")
    return folder


def run_vdd(folder):
    """The supply of a run, from the deck that signoff wrote into its folder."""
    deck = folder / "run.sp"
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", deck.read_text(), re.MULTILINE)
    if not match:
        raise stage.RecordError(f"{deck}: no .param vdd")
    try:
        return float(match.group(1))
    except ValueError:
        raise stage.RecordError(f"{deck}: vdd is not a number ({match.group(1)})") from None


# STAGE RECORDS
def read_stage(folder, expected=STAGE_CONVERSIONS):
    vdd = run_vdd(folder)
    data = stage.read_record(folder / "stage.txt")
    return dict(vdd=vdd, data=data, conversions=stage.measure(data, vdd, expected)["conversions"])


def transfer(run):
    """Input, residue and residue error of every conversion, in mV."""
    conversions = run["conversions"]
    return dict(
        vin_mv=np.array([c["vin"] * 1e3 for c in conversions]),
        residue_mv=np.array([c["residue"] * 1e3 for c in conversions]),
        error_mv=np.array([np.nan if c["error_mv"] is None else c["error_mv"] for c in conversions]),
    )


def settling_conversion(run):
    """The conversion inside full scale with the largest ideal residue, the longest step in hold."""
    # The first conversion follows the wake-up rather than another conversion,
    # so it is left out.
    inside = [n for n, c in enumerate(run["conversions"]) if n > 0 and c["error_mv"] is not None]
    return max(inside, key=lambda n: abs(run["conversions"][n]["ideal"]))


def hold_waveform(run, number):
    """Differential residue of one conversion from the start of its hold until shortly after its end."""
    data, conversion = run["data"], run["conversions"][number]
    time = data["time"]
    sample, end = conversion["sample_ns"] * 1e-9, conversion["end_ns"] * 1e-9
    starts = [t for t in stage.rising_edges(time, data[stage.JUDGE], run["vdd"] / 2) if sample < t < end]
    if not starts:
        raise stage.RecordError(f"conversion {number}: no start of hold before its end")
    start = starts[-1]
    stop = end + AFTER_HOLD_NS * 1e-9
    if stop > time[-1]:
        raise stage.RecordError(f"conversion {number}: record ends before {AFTER_HOLD_NS:g} ns after hold")

    inner = [t for t in time if start < t < stop]
    moments = np.array([start, *inner, stop])
    residue = [stage.value_at(time, data["v(resp)"], t) - stage.value_at(time, data["v(resn)"], t) for t in moments]
    return dict(
        time_ns=(moments - start) * 1e9,
        residue_mv=np.array(residue) * 1e3,
        end_ns=(end - start) * 1e9,
        ideal_mv=conversion["ideal"] * 1e3,
        vin_mv=conversion["vin"] * 1e3,
    )


# MONTE CARLO RECORDS
def sample_folders(run, corner, samples):
    bench = Path(run) / "spec" / "mismatch"
    found = sorted(int(m.group(1)) for p in bench.glob(f"{corner}_sample_*")
                   if (m := re.fullmatch(rf"{corner}_sample_(\d+)", p.name)))
    if found != list(range(1, samples + 1)):
        raise stage.RecordError(f"{bench}: samples {found or 'none'} at {corner}, 1 to {samples} expected")
    return [bench / f"{corner}_sample_{n}" for n in found]


def read_sample(folder):
    """Trip bracket of each comparator against its threshold, and the residue bounds, in mV."""
    vdd = run_vdd(folder)
    result = mismatch_measure.measure(stage.read_record(folder / "mismatch.txt"), vdd)
    return dict(
        brackets_mv=np.array(result["trip_brackets"]) * 1e3,
        bounds_mv=np.array(result["trip_bounds"]) * 1e3,
        residue_peak_mv=result["residue_peak_mv"],
    )


# CONVERTER RECORDS
def read_spectrum(folder):
    """One-sided spectrum of the output codes in dBFS, scaled as tools/sndr.py scales the signal."""
    record = sndr.read_record(folder / "adc_codes.txt")
    result = sndr.measure(record)
    points, bits, codes = record["points"], record["bits"], record["codes"]

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / points ** 2
    power[1:points // 2] *= 2
    full_scale = (2 ** (bits - 1)) ** 2 / 2
    bins = np.arange(1, points // 2 + 1)
    dbfs = 10 * np.log10(np.maximum(power[bins] / full_scale, 10 ** (FLOOR_DBFS / 10)))
    return dict(result, bins=bins, frequency_mhz=bins * SAMPLE_RATE_MHZ / points, dbfs=dbfs, bits=bits)


# ALL RECORDS
def read_run(run, stage_conversions=STAGE_CONVERSIONS, samples=SAMPLES):
    stages = {corner: read_stage(run_folder(run, "stage", corner), stage_conversions) for corner in STAGE_CORNERS}
    monte_carlo = [read_sample(folder) for folder in sample_folders(run, MISMATCH_CORNER, samples)]
    spectra = {corner: read_spectrum(run_folder(run, "adc", corner)) for corner in ADC_CORNERS}
    return dict(stages=stages, monte_carlo=monte_carlo, spectra=spectra)


# PLOTS
def corner_list(stages):
    names = list(stages)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def corner_label(corner, run):
    return f"{corner} ({run['vdd']:g} V)"


def plot_transfer(stages):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True, height_ratios=(2, 1))
    # The outer lines run on past full scale, where the over-range inputs lie.
    for k in range(-3, 4):
        low = stage.THRESHOLDS[k + 2] if k > -3 else -OVER_RANGE * stage.FULL_SCALE
        high = stage.THRESHOLDS[k + 3] if k < 3 else OVER_RANGE * stage.FULL_SCALE
        vin = np.array([low, high])
        top.plot(vin * 1e3, (4 * vin - k * stage.VREF) * 1e3, color="0.6", linewidth=1,
                 label="ideal 4 vin - k vref" if k == -3 else None)
    for threshold in stage.THRESHOLDS:
        top.axvline(threshold * 1e3, color="0.85", linewidth=0.8, zorder=0)

    markers = dict(tt="o", ss_cold="s", ff_hot="^")
    for corner, run in stages.items():
        points = transfer(run)
        top.plot(points["vin_mv"], points["residue_mv"], markers[corner], color=COLOURS[corner], markersize=4,
                 fillstyle="none", label=corner_label(corner, run))
        bottom.plot(points["vin_mv"], points["error_mv"], markers[corner], color=COLOURS[corner], markersize=4,
                    fillstyle="none")
    for limit in (-stage.RESIDUE_LIMIT_MV, stage.RESIDUE_LIMIT_MV):
        bottom.axhline(limit, color="black", linestyle="--", linewidth=0.8)

    top.set_ylabel("residue (mV)")
    top.set_title(f"Stage bench at {corner_list(stages)}\nresidue at end of hold against input")
    top.legend(loc="upper left", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("differential input (mV)")
    bottom.set_ylabel("error (mV)")
    bottom.set_title(f"Residue error against the ideal line, limit ±{stage.RESIDUE_LIMIT_MV:g} mV", fontsize=9)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def plot_settling(stages, number):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True, height_ratios=(2, 1))
    for corner, run in stages.items():
        wave = hold_waveform(run, number)
        top.plot(wave["time_ns"], wave["residue_mv"], color=COLOURS[corner], linewidth=1.2,
                 label=corner_label(corner, run))
        bottom.plot(wave["time_ns"], wave["residue_mv"] - wave["ideal_mv"], color=COLOURS[corner], linewidth=1.2)
        top.axvline(wave["end_ns"], color=COLOURS[corner], linestyle=":", linewidth=1)
        bottom.axvline(wave["end_ns"], color=COLOURS[corner], linestyle=":", linewidth=1)
    top.axhline(wave["ideal_mv"], color="0.5", linestyle="--", linewidth=0.8, label=f"ideal {wave['ideal_mv']:+.1f} mV")
    handles, labels = top.get_legend_handles_labels()
    handles.append(Line2D([], [], color="black", linestyle=":", linewidth=1))
    labels.append("end of hold")
    for limit in (-stage.RESIDUE_LIMIT_MV, stage.RESIDUE_LIMIT_MV):
        bottom.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    bottom.set_ylim(-5 * stage.RESIDUE_LIMIT_MV, 5 * stage.RESIDUE_LIMIT_MV)

    top.set_ylabel("differential residue (mV)")
    top.set_title(f"Stage bench at {corner_list(stages)}\n"
                  f"residue in hold, conversion {number} (input {wave['vin_mv']:+.1f} mV)")
    top.legend(handles, labels, loc="best", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("time from the start of hold (ns)")
    bottom.set_ylabel("error (mV)")
    bottom.set_title(f"Settling error against the ideal residue, limit ±{stage.RESIDUE_LIMIT_MV:g} mV", fontsize=9)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def plot_monte_carlo(samples):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(9, 6.4), sharex=True, height_ratios=(2, 1))
    numbers = np.arange(1, len(samples) + 1)
    spread = 0.11
    for comparator in range(6):
        x = numbers + (comparator - 2.5) * spread
        low = np.array([s["brackets_mv"][comparator][0] for s in samples])
        high = np.array([s["brackets_mv"][comparator][1] for s in samples])
        colour = COMPARATOR_COLOURS[comparator]
        top.vlines(x, low, high, color=colour, linewidth=2.2,
                   label=f"{stage.THRESHOLDS[comparator] * 1e3:+.0f} mV")
    top.axhline(0, color="black", linewidth=0.8)
    edges = np.array([s["brackets_mv"] for s in samples])
    low, high = edges.min(), edges.max()
    top.set_ylim(low - 0.1 * (high - low), high + 0.45 * (high - low))

    bound = np.array([max(s["bounds_mv"]) for s in samples])
    peak = np.array([s["residue_peak_mv"] for s in samples])
    bottom.plot(numbers, bound, "o", color="tab:blue", markersize=5, fillstyle="none",
                label="largest bound at a trip point")
    bottom.plot(numbers, peak, "x", color="tab:red", markersize=4, label="row figure, with full scale")
    bottom.axhline(MISMATCH_LIMIT_MV, color="black", linestyle="--", linewidth=0.8, label="limit, vref")
    bottom.set_ylim(0, 1.15 * max(MISMATCH_LIMIT_MV, peak.max()))

    top.set_ylabel("trip point - threshold (mV)")
    top.set_title(f"Mismatch bench, {MISMATCH_CORNER}: trip point brackets and residue bound")
    top.legend(title="comparator threshold (bar: the bracket that holds its trip)", loc="upper center", fontsize=7,
               title_fontsize=7, ncol=6)
    top.grid(True, axis="y", alpha=0.3)
    bottom.set_xlabel("Monte Carlo sample")
    bottom.set_ylabel("residue (mV)")
    bottom.set_xticks(numbers)
    bottom.legend(loc="lower right", fontsize=7, ncol=3)
    bottom.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    return figure


def plot_spectrum(spectra):
    figure, axes = plt.subplots(len(spectra), 1, figsize=(7, 2.6 + 2.4 * len(spectra)), sharex=True, squeeze=False)
    for axis, (corner, spectrum) in zip(axes[:, 0], spectra.items()):
        axis.plot(spectrum["frequency_mhz"], spectrum["dbfs"], color=COLOURS[corner], linewidth=0.6)
        signal = spectrum["signal_bin"] - 1
        axis.plot(spectrum["frequency_mhz"][signal], spectrum["dbfs"][signal], "v", color="black", markersize=5)
        axis.set_ylim(max(FLOOR_DBFS, np.floor(spectrum["dbfs"].min() / 20) * 20), 10)
        axis.set_ylabel("power (dBFS)")
        axis.set_title(f"adc bench, {corner}: {spectrum['points']} codes, "
                       f"signal {spectrum['signal_dbfs']:.1f} dBFS at "
                       f"{spectrum['frequency_mhz'][signal]:.3f} MHz, SNDR {spectrum['sndr_db']:.1f} dB",
                       fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[-1, 0].set_xlabel(f"frequency (MHz), {SAMPLE_RATE_MHZ:g} MS/s")
    axes[-1, 0].set_xlim(0, SAMPLE_RATE_MHZ / 2)
    figure.tight_layout()
    return figure


def save(figure, path):
    """PNG with a colour palette, a third of the size of matplotlib's own."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(path, optimize=True)


def draw(records, out):
    stages = records["stages"]
    number = settling_conversion(next(iter(stages.values())))
    figures = {
        "residue_transfer.png": plot_transfer(stages),
        "settling.png": plot_settling(stages, number),
        "monte_carlo.png": plot_monte_carlo(records["monte_carlo"]),
        "spectrum.png": plot_spectrum(records["spectra"]),
    }
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        save(figure, out / name)
    return [out / name for name in figures]


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the records of a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/metmdac",
                        help="folder of the run, holding spec/BENCH/CORNER (default: %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--stage-conversions", type=int, default=STAGE_CONVERSIONS,
                        help="conversions of the stage bench (default: %(default)s)")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="Monte Carlo samples of the mismatch bench (default: %(default)s)")
    args = parser.parse_args(argv[1:])

    # Every record is read before any plot is drawn, so a bad record leaves no PNG behind.
    try:
        records = read_run(args.run, args.stage_conversions, args.samples)
    except FAILURES as error:
        sys.stderr.write(f"plots: {error}\n")
        return 1
    for path in draw(records, Path(args.out)):
        print(f"{path} {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
