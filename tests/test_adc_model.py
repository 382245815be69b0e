import math
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/metmdac_model.sv", "rtl/sequencer.sv", "model/adc_model.sv", "tb/adc_levels_tb.sv"]
VREF = 0.4


def ideal_code(level):
    return min(1023, max(0, math.floor(512 * level / VREF + 512)))


def run_levels(tmp_path):
    simulation = tmp_path / "levels.vvp"
    record = tmp_path / "levels.txt"
    subprocess.run(["iverilog", "-g2012", "-o", simulation, *SOURCES], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", simulation, f"+metmdac_params={ROOT / 'model' / 'nominal_params.txt'}",
                             f"+levels={record}"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [(float(level), int(code)) for level, code in (line.split() for line in record.read_text().splitlines())]


def test_noiseless_codes_are_ideal(tmp_path):
    # Scrambled code centres catch a weight, a sign or a stage taken from the wrong conversion.
    pairs = run_levels(tmp_path)
    assert len(pairs) == 97
    assert [code for _, code in pairs] == [ideal_code(level) for level, _ in pairs]
    assert {0, 1023} <= {code for _, code in pairs}


def test_bench_fails_without_its_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["sh", "tools/adc_bench.sh"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
