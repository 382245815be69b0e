import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "flow_measure.py"
sys.path.insert(0, str(ROOT / "tools"))

import flow_measure  # noqa: E402

GOOD = {
    "route_drc": "flow_route_drc_clean.rpt",
    "metrics": "flow_route_metrics.json",
    "drc": "flow_drc_clean.lyrdb",
    "slack": "flow_slack_good.rpt",
}


def work_tree(base, **cases):
    names = {**GOOD, **cases}
    reports = base / flow_measure.REPORTS
    logs = base / flow_measure.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    targets = {
        "route_drc": reports / "5_route_drc.rpt",
        "metrics": logs / "5_2_route.json",
        "drc": reports / "6_drc.lyrdb",
        "slack": reports / "6_corner_slack.rpt",
    }
    for key, target in targets.items():
        if names[key] is not None:
            shutil.copy(CASES / names[key], target)
    return base


def text(name):
    return (CASES / name).read_text()


def run(work):
    return subprocess.run([sys.executable, SCRIPT, work], capture_output=True, text=True)


def test_known_answer(tmp_path):
    result = flow_measure.measure(work_tree(tmp_path))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(9.3790)
    assert result["hold_slack_ns"] == pytest.approx(0.1295)


def test_violations_add_up(tmp_path):
    work = work_tree(tmp_path, route_drc="flow_route_drc_two.rpt", metrics="flow_route_metrics_antenna.json",
                     drc="flow_drc_three.lyrdb")
    result = flow_measure.measure(work)
    assert (result["router"], result["antenna"], result["drc"]) == (2, 3, 3)
    assert result["violations"] == 8


@pytest.mark.parametrize("name, setup, hold", [
    ("flow_slack_fast_setup_slow_hold.rpt", 1.25, 0.05),
    ("flow_slack_slow_setup_fast_hold.rpt", 1.25, 0.05),
])
def test_worst_corner_in_either_order(name, setup, hold):
    slacks = flow_measure.corner_slacks(text(name))
    assert flow_measure.worst(slacks, "setup") == pytest.approx(setup)
    assert flow_measure.worst(slacks, "hold") == pytest.approx(hold)


def test_negative_slack_keeps_its_sign():
    slacks = flow_measure.corner_slacks(text("flow_slack_negative.rpt"))
    assert flow_measure.worst(slacks, "setup") == pytest.approx(-0.30)
    assert flow_measure.worst(slacks, "hold") == pytest.approx(-0.02)


@pytest.mark.parametrize("name", [
    "flow_slack_missing_corner.rpt", "flow_slack_garbled.rpt", "flow_slack_unconstrained.rpt", "flow_slack_twice.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow_measure.FlowReportError):
        flow_measure.corner_slacks(text(name))


@pytest.mark.parametrize("name", ["flow_drc_truncated.lyrdb", "flow_drc_no_rules.lyrdb", "flow_slack_good.rpt"])
def test_bad_drc_report_fails(name):
    with pytest.raises(flow_measure.FlowReportError):
        flow_measure.drc_violations(text(name))


def test_bad_router_report_fails():
    with pytest.raises(flow_measure.FlowReportError):
        flow_measure.router_violations(text("flow_route_drc_garbled.rpt"))


def test_missing_antenna_count_fails():
    with pytest.raises(flow_measure.FlowReportError):
        flow_measure.antenna_violations(text("flow_route_metrics_missing.json"))


def test_command_prints_figures(tmp_path):
    done = run(work_tree(tmp_path, drc="flow_drc_three.lyrdb", slack="flow_slack_negative.rpt"))
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert "violations = 3" in lines
    assert "setup_slack_ns = -0.3000" in lines
    assert "hold_slack_ns = -0.0200" in lines


@pytest.mark.parametrize("cases", [
    {"route_drc": None}, {"metrics": None}, {"drc": None}, {"slack": None},
    {"drc": "flow_drc_truncated.lyrdb"}, {"slack": "flow_slack_garbled.rpt"},
])
def test_command_fails_on_missing_or_garbled_report(tmp_path, cases):
    done = run(work_tree(tmp_path, **cases))
    assert done.returncode != 0
    assert " = " not in done.stdout
