import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402

CONVERSIONS = 6
SAMPLES = 2
SUPPLIES = dict(tt=1.2, ss_cold=1.08, ff_hot=1.32)
NAMES = ("residue_transfer.png", "settling.png", "monte_carlo.png", "spectrum.png")


# RUN FOLDER
def place(source, folder, name, vdd=None):
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / source, folder / name)
    if vdd is not None:
        (folder / "run.sp").write_text(f"metmdac synthetic run\n.param vdd={vdd}\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The synthetic cases laid out as a sign-off run leaves its records."""
    root = tmp_path_factory.mktemp("run")
    spec = root / "spec"
    stages = dict(tt="stage_good.txt", ss_cold="plot_stage_ss_cold.txt", ff_hot="plot_stage_ff_hot.txt")
    for corner, source in stages.items():
        place(source, spec / "stage" / corner, "stage.txt", SUPPLIES[corner])
    for number, source in enumerate(("mismatch_centred.txt", "mismatch_outward_above.txt"), start=1):
        place(source, spec / "mismatch" / f"ss_cold_sample_{number}", "mismatch.txt", SUPPLIES["ss_cold"])
    for corner in ("tt", "ss_cold"):
        place(f"plot_codes_{corner}.txt", spec / "adc" / corner, "adc_codes.txt")
    return root


def stage_run(run, corner):
    return plots.read_stage(run / "spec" / "stage" / corner, CONVERSIONS)


def monte_carlo(run):
    return [plots.read_sample(folder) for folder in plots.sample_folders(run, "ss_cold", SAMPLES)]


# TRANSFER CURVE
@pytest.mark.parametrize("corner, vdd, errors", [("tt", 1.2, [0.5, -1.2, 0.3, 1.0, -0.2]),
                                                 ("ss_cold", 1.08, [1.4, -0.6, 0.9, -1.1, 0.7])])
def test_transfer_points(run, corner, vdd, errors):
    stage = stage_run(run, corner)
    points = plots.transfer(stage)
    assert stage["vdd"] == vdd
    assert points["vin_mv"] == pytest.approx([-335, -100, 35, 200, 400, 450], abs=1e-3)
    ideal = [-140, 0, 140, 0, 400]
    assert points["residue_mv"][:5] == pytest.approx(np.add(ideal, errors), abs=1e-3)
    assert points["error_mv"][:5] == pytest.approx(errors, abs=1e-3)
    assert np.isnan(points["error_mv"][5])


# SETTLING WAVEFORM
def test_hold_waveform(run):
    # The residue of the synthetic stage steps 20 ns after phi2a rises, and
    # phi2a falls 90 ns after it rose.
    stage = stage_run(run, "tt")
    number = plots.settling_conversion(stage)
    assert number == 4
    wave = plots.hold_waveform(stage, number)
    assert wave["time_ns"][0] == 0
    assert wave["end_ns"] == pytest.approx(90.0, abs=0.02)
    assert wave["time_ns"][-1] == pytest.approx(90.0 + plots.AFTER_HOLD_NS, abs=0.02)
    assert wave["ideal_mv"] == pytest.approx(400.0, abs=1e-6)
    assert np.interp(19.9, wave["time_ns"], wave["residue_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert np.interp(20.1, wave["time_ns"], wave["residue_mv"]) == pytest.approx(399.8, abs=1e-3)
    assert np.interp(89.0, wave["time_ns"], wave["residue_mv"]) == pytest.approx(399.8, abs=1e-3)


# MONTE CARLO
def test_centred_sample(run):
    sample = monte_carlo(run)[0]
    assert sample["brackets_mv"] == pytest.approx(np.array([[-40.0, 40.0]] * 6), abs=1e-3)
    assert sample["bounds_mv"] == pytest.approx([360.0] * 6, abs=1e-3)
    assert sample["residue_peak_mv"] == pytest.approx(380.0, abs=1e-3)


def test_outward_sample(run):
    # The +50 mV comparator trips 45 mV high: its outward probe at +130 mV
    # moves the +150 mV comparator's bracket down to 20 mV below its threshold.
    sample = monte_carlo(run)[1]
    expected = np.array([[-40.0, 40.0]] * 6)
    expected[3] = [40.0, 60.0]
    expected[4] = [-20.0, 40.0]
    assert sample["brackets_mv"] == pytest.approx(expected, abs=1e-3)
    assert sample["bounds_mv"][3] == pytest.approx(440.0, abs=1e-3)
    assert sample["residue_peak_mv"] == pytest.approx(440.0, abs=1e-3)


@pytest.mark.parametrize("samples", [1, 3])
def test_sample_count(run, samples):
    with pytest.raises(plots.stage.RecordError):
        plots.sample_folders(run, "ss_cold", samples)


# SPECTRUM
@pytest.mark.parametrize("corner, signal_bin", [("tt", 53), ("ss_cold", 101)])
def test_spectrum_peak(run, corner, signal_bin):
    spectrum = plots.read_spectrum(run / "spec" / "adc" / corner)
    peak = int(np.argmax(spectrum["dbfs"]))
    assert spectrum["bins"][peak] == signal_bin
    assert spectrum["frequency_mhz"][peak] == pytest.approx(signal_bin * 5.0 / 256)
    assert spectrum["dbfs"][peak] == pytest.approx(-1.0, abs=0.05)
    assert spectrum["dbfs"][peak] == pytest.approx(spectrum["signal_dbfs"], abs=1e-9)
    others = np.delete(spectrum["dbfs"], peak)
    assert others.max() < -60


# COMMAND
def run_plots(run, out, *options):
    command = [sys.executable, str(ROOT / "tools" / "plots.py"), str(run), "--out", str(out),
               "--stage-conversions", str(CONVERSIONS), "--samples", str(SAMPLES), *options]
    return subprocess.run(command, capture_output=True, text=True)


def test_whole_run(run, tmp_path):
    result = run_plots(run, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in NAMES:
        path = tmp_path / "out" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 60_000


def garble(path):
    lines = path.read_text().splitlines()
    words = lines[10].split()
    words[-1] += "x"
    lines[10] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


DAMAGE = {
    "stage_missing": lambda run: (run / "stage/ff_hot/stage.txt").unlink(),
    "stage_garbled": lambda run: garble(run / "stage/ss_cold/stage.txt"),
    "stage_short": lambda run: truncate(run / "stage/tt/stage.txt"),
    "stage_no_vdd": lambda run: (run / "stage/tt/run.sp").write_text("metmdac stage bench\n"),
    "corner_missing": lambda run: shutil.rmtree(run / "stage/ss_cold"),
    "sample_missing": lambda run: shutil.rmtree(run / "mismatch/ss_cold_sample_2"),
    "sample_garbled": lambda run: garble(run / "mismatch/ss_cold_sample_1/mismatch.txt"),
    "sample_short": lambda run: truncate(run / "mismatch/ss_cold_sample_2/mismatch.txt"),
    "codes_missing": lambda run: (run / "adc/ss_cold/adc_codes.txt").unlink(),
    "codes_garbled": lambda run: garble(run / "adc/tt/adc_codes.txt"),
    "codes_short": lambda run: truncate(run / "adc/tt/adc_codes.txt"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_bad_record(run, tmp_path, damage):
    copy = tmp_path / "run"
    shutil.copytree(run, copy)
    DAMAGE[damage](copy / "spec")
    result = run_plots(copy, tmp_path / "out")
    assert result.returncode != 0
    assert result.stderr.startswith("plots: ")
    assert not (tmp_path / "out").exists()


def test_conversion_count(run, tmp_path):
    result = run_plots(run, tmp_path / "out", "--stage-conversions", str(CONVERSIONS + 1))
    assert result.returncode != 0
    assert "conversions found" in result.stderr
    assert not (tmp_path / "out").exists()
