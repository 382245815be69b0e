import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import make_model_cases as made  # noqa: E402
import model_bench  # noqa: E402
import model_params  # noqa: E402
import stage_measure  # noqa: E402


def record(name):
    return stage_measure.read_record(CASES / name, model_params.MDAC_COLUMNS)


# FORCED-CODE MDAC RUNS
def test_gain_and_offset_of_each_code():
    parameters, converted = model_params.mdac_parameters([record("model_mdac_low.txt"),
                                                          record("model_mdac_high.txt")], made.VDD)
    assert len(converted) == 14
    for code in range(7):
        assert parameters[f"gain_c{code}"] == pytest.approx(made.GAINS[code], abs=1e-5)
        assert parameters[f"offset_c{code}"] == pytest.approx(made.OFFSETS[code], abs=2e-6)


def test_records_in_either_order():
    low, high = record("model_mdac_low.txt"), record("model_mdac_high.txt")
    forward, _ = model_params.mdac_parameters([low, high], made.VDD)
    backward, _ = model_params.mdac_parameters([high, low], made.VDD)
    assert forward == pytest.approx(backward, rel=1e-9)


def test_slew_and_phase_times():
    parameters, _ = model_params.mdac_parameters([record("model_mdac_low.txt"),
                                                  record("model_mdac_high.txt")], made.VDD)
    # The largest residue ramps linearly over 20 ns.
    largest = max(abs(made.residue(level, code)) for level, code in zip(made.HIGH + made.LOW, made.CODES * 2))
    assert parameters["slew_v_per_s"] == pytest.approx(largest / 20e-9, rel=0.01)
    assert parameters["phi1a_delay_s"] == pytest.approx(made.PHI1A_DELAY * 1e-9, abs=0.02e-9)
    assert parameters["phi2_delay_s"] == pytest.approx(made.PHI2_DELAY * 1e-9, abs=0.02e-9)
    assert parameters["ph2ao_delay_s"] == pytest.approx(made.PH2AO_DELAY * 1e-9, abs=0.02e-9)
    assert parameters["ph2o_delay_s"] == pytest.approx(made.PH2O_DELAY * 1e-9, abs=0.02e-9)


def test_code_forced_twice_in_one_run_fails():
    with pytest.raises(stage_measure.RecordError, match="code 2"):
        model_params.mdac_parameters([record("model_mdac_low.txt"), record("model_mdac_code_twice.txt")], made.VDD)


def test_garbled_record_fails():
    with pytest.raises(stage_measure.RecordError):
        record("model_mdac_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(stage_measure.RecordError, match="missing columns"):
        stage_measure.read_record(CASES / "stage_good.txt", model_params.MDAC_COLUMNS)


def test_parameter_file_needs_every_name(tmp_path):
    parameters = {name: 1.0 for name in model_params.NAMES}
    model_params.write_parameters(parameters, tmp_path / "params.txt")
    assert len((tmp_path / "params.txt").read_text().splitlines()) == len(model_params.NAMES)
    del parameters["skew_s"]
    with pytest.raises(model_params.BenchError, match="skew_s"):
        model_params.write_parameters(parameters, tmp_path / "params.txt")


# MODEL AGAINST TRANSISTORS
def conversion(end_ns, vin, residue, code):
    return dict(end_ns=end_ns, vin=vin, residue=residue, bits=[bit < code for bit in range(6)])


TRANSISTORS = [conversion(402.0, -0.345, -0.1803, 0), conversion(602.0, 0.115, 0.0596, 4)]


def test_agreement_and_ideal_differences():
    # Ideal residues -0.18 and 0.06 V; the model is 0.1 and 0.05 mV off.
    model = [dict(end_ns=401.5, residue=-0.1802, bits=[False] * 6),
             dict(end_ns=602.5, residue=0.05965, bits=[True] * 4 + [False] * 2)]
    result = model_bench.compare(TRANSISTORS, model, 2)
    assert result["agreement_mv"] == pytest.approx(0.1, abs=1e-6)
    assert result["ideal_mv"] == pytest.approx(0.4, abs=1e-6)
    assert result["agreement_ratio"] == pytest.approx(0.25, abs=1e-6)
    assert result["rows"][0]["model_error"] == pytest.approx(1e-4, abs=1e-9)


def test_worst_in_either_order():
    model = [dict(end_ns=402.0, residue=-0.1803, bits=[False] * 6),
             dict(end_ns=602.0, residue=0.0599, bits=[True] * 4 + [False] * 2)]
    forward = model_bench.compare(TRANSISTORS, model, 2)
    backward = model_bench.compare(TRANSISTORS[::-1], model[::-1], 2)
    assert forward["agreement_mv"] == backward["agreement_mv"] == pytest.approx(0.3, abs=1e-6)


def test_missing_model_conversion_fails():
    model = [dict(end_ns=402.0, residue=-0.1803, bits=[False] * 6)]
    with pytest.raises(stage_measure.RecordError, match="602"):
        model_bench.compare(TRANSISTORS, model, 2)


def test_wrong_count_of_conversions_fails():
    with pytest.raises(stage_measure.RecordError, match="expected"):
        model_bench.compare(TRANSISTORS, [], 7)


def test_garbled_model_output_fails():
    with pytest.raises(stage_measure.RecordError):
        model_bench.read_model_residues(CASES / "model_residues_garbled.txt")
