import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "solver_compare.py"
sys.path.insert(0, str(ROOT / "tools"))

import solver_compare  # noqa: E402


def run(case, reference="stage_hold", candidate="stage_hold_trap"):
    return subprocess.run([sys.executable, str(SCRIPT), str(case), reference, candidate],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


# KNOWN ANSWERS
def test_close_settings_are_adopted():
    result = run(CASES / "solver_sweep_close.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["levels"] == "3"
    assert values["difference_mv"] == "0.0300 at tt_level_-0.37"
    assert values["stage_hold.cpu_s"] == "550.5"
    assert values["stage_hold_trap.cpu_s"] == "400.5"
    assert values["adopt"] == "yes"


def test_difference_keeps_its_sign():
    # -0.01 against +0.01 is 0.02 apart, not equal
    runs = solver_compare.read_runs(CASES / "solver_sweep_close.txt")
    runs = {key: value for key, value in runs.items() if key[1] == "ss_cold_level_0.2"}
    result = solver_compare.compare(runs, "stage_hold", "stage_hold_trap")
    assert result["worst"][0] == pytest.approx(0.02, abs=1e-9)


def test_worst_in_either_order():
    result = run(CASES / "solver_sweep_far.txt")
    values = figures(result.stdout)
    assert values["difference_mv"] == "0.0700 at tt_level_-0.37"
    assert values["adopt"] == "no"
    runs = solver_compare.read_runs(CASES / "solver_sweep_far.txt")
    swapped = solver_compare.compare(runs, "stage_hold_trap", "stage_hold")
    assert swapped["worst"][0] == pytest.approx(0.07, abs=1e-9)
    assert swapped["worst"][1] == "tt_level_-0.37"


def test_stopped_run_blocks_adoption():
    values = figures(run(CASES / "solver_sweep_stopped.txt").stdout)
    assert values["stage_hold_trap.stopped"] == "1"
    assert values["stage_hold.stopped"] == "0"
    assert values["difference_mv"] == "0.0100 at tt_level_-0.37"
    assert values["adopt"] == "no"


def test_other_code_blocks_adoption():
    values = figures(run(CASES / "solver_sweep_code.txt").stdout)
    assert values["codes_differ"] == "1"
    assert values["adopt"] == "no"


# BAD INPUT
@pytest.mark.parametrize("case", ["solver_sweep_unpaired.txt", "solver_sweep_garbled.txt", "no_such_sweep.txt"])
def test_bad_input_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "adopt" not in result.stdout


def test_unknown_setting_fails():
    result = run(CASES / "solver_sweep_close.txt", candidate="stage_hold_gear2")
    assert result.returncode != 0
    assert "adopt" not in result.stdout
