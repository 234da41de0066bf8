import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402


# The clean_run folder holds reports cut from one run of flow/fsm_flow.sh.
@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "clean_run", folder)
    return folder


def figures_of(folder):
    return flow_figures.figures(folder, folder, folder)


# KNOWN ANSWERS
def test_clean_run(run):
    assert figures_of(run) == {
        "route_violations": 0,
        "setup_slack_slow_ns": 27.92,
        "hold_slack_slow_ns": 0.77,
        "setup_slack_fast_ns": 29.42,
        "hold_slack_fast_ns": 0.24,
    }


def test_violations_are_counted():
    assert flow_figures.route_violations(CASES / "drc_two.rpt") == 2


def test_worst_group_in_either_order():
    worst = flow_figures.corner_slacks(CASES / "corners_order.rpt")
    assert worst == {
        ("slow", "max"): 5.50,
        ("slow", "min"): -0.12,
        ("fast", "max"): 3.25,
        ("fast", "min"): 0.33,
    }


def test_main_prints_figures(run, capsys):
    assert flow_figures.main([str(run)] * 3) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 27.92" in lines
    assert "hold_slack_fast_ns = 0.24" in lines
    assert "route_violations = 0" in lines


# BROKEN INPUTS
def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        flow_figures.route_violations(CASES / "drc_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="no min slack at the fast corner"):
        flow_figures.corner_slacks(CASES / "corners_no_fast_min.rpt")


def test_garbled_corner_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        flow_figures.corner_slacks(CASES / "corners_garbled.rpt")


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "6_finish_corners.rpt", "6_finish.rpt", "6_report.json",
                                  "6_1_fill.sdc"])
def test_missing_report_fails(run, name, capsys):
    (run / name).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        figures_of(run)
    assert flow_figures.main([str(run)] * 3) == 1
    assert "slack" not in capsys.readouterr().out


def test_disagreement_with_final_report_fails(run):
    report = run / "6_finish.rpt"
    report.write_text(report.read_text().replace("worst slack max 27.92", "worst slack max 29.42"))
    with pytest.raises(ReportError, match="worst max slack"):
        figures_of(run)


def test_missing_hold_metric_fails(run):
    metrics = run / "6_report.json"
    metrics.write_text(metrics.read_text().replace("finish__timing__hold__ws", "finish__timing__hold__tns_"))
    with pytest.raises(ReportError, match="finish__timing__hold__ws"):
        figures_of(run)


def test_missing_derate_fails(run):
    constraints = run / "6_1_fill.sdc"
    constraints.write_text(constraints.read_text().replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(ReportError, match="-late 1.0500"):
        figures_of(run)
