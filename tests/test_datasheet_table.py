import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402


def lines(values="datasheet_values.csv", pending=()):
    rows = datasheet_table.rows_of(CASES / "datasheet_rows.toml")
    text = datasheet_table.table(rows, datasheet_table.read_values(CASES / values), set(pending))
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_margin_to_a_maximum_from_the_worst_corner():
    row = lines()["Residue error"]
    assert row[2:5] == ["0.372", "0.264", "0.461"]
    assert float(row[5]) == pytest.approx(1.6 - 0.461)


def test_margin_to_a_minimum_and_to_the_nearer_of_two_limits():
    assert float(lines()["Loop phase margin"][5]) == pytest.approx(80.6 - 60)
    assert float(lines()["Deadline"][5]) == pytest.approx(14 - 13.5)


def test_worst_in_either_order():
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    row = {"name": "residue_error", "max": 1.6}
    assert datasheet_table.margin(row, [0.461, 0.264]) == datasheet_table.margin(row, [0.264, 0.461])
    assert datasheet_table.margin(row, list(values["residue_error"].values())) == pytest.approx(1.139)


def test_worst_of_the_samples():
    row = lines()["Monte Carlo residue"]
    assert row[3] == "389.6, worst of 3 samples"
    assert float(row[5]) == pytest.approx(400 - 389.6)


def test_missed_row_has_a_negative_margin():
    assert datasheet_table.margin({"name": "x", "min": 60}, [55.0, 70.0]) == pytest.approx(-5.0)


def test_stretch_and_open_rows_are_marked():
    table = lines(pending=["residue_error"])
    assert "SNDR (stretch)" in table
    assert "Residue error (listed as open)" in table
    assert table["SNDR (stretch)"][3] == "60.67"


def test_garbled_value_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(CASES / "datasheet_garbled.csv")


def test_row_without_a_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nresidue_error,tt,0.3,mV,schematic\n")
    rows = datasheet_table.rows_of(CASES / "datasheet_rows.toml")
    with pytest.raises(datasheet_table.TableError, match="loop_phase_margin"):
        datasheet_table.table(rows, datasheet_table.read_values(tmp_path / "values.csv"), set())
