import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_last_route_iteration_counts():
    assert flow.route_violations(CASES / "route.log") == 5


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n    Completing 100% with 187 violations.\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "absent.log")


def test_garbled_last_route_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "route.log").read_text().replace("Number of violations = 5.", "Number of violations = -."))
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


def test_slacks_keep_their_corner_and_sign():
    assert flow.corner_slacks(CASES / "corner_slack.rpt") == {
        "setup_slack_slow_ns": -11.482,
        "hold_slack_slow_ns": 0.103,
        "setup_slack_fast_ns": 1.451,
        "hold_slack_fast_ns": 0.118,
    }


@pytest.mark.parametrize("change", [
    ("hold_slack_fast_ns = 0.118\n", ""),
    ("= 1.451", "= INF"),
    ("= 0.103", "= 1e+30"),
    ("= -11.482", "= nan"),
    ("= -11.482", "="),
    ("setup_slack_fast_ns", "setup_slack_ns"),
    ("hold_slack_fast_ns = 0.118\n", "hold_slack_fast_ns = 0.118\nhold_slack_slow_ns = 0.2\n"),
])
def test_garbled_slack_report_fails(tmp_path, change):
    report = tmp_path / "corner_slack.rpt"
    report.write_text((CASES / "corner_slack.rpt").read_text().replace(*change))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(tmp_path / "corner_slack.rpt")


def test_cells_and_area_leave_out_taps_and_fill():
    assert flow.design_size(CASES / "6_report.json") == {"cells": 3137, "area_um2": pytest.approx(30390.393)}


@pytest.mark.parametrize("key", ["finish__design__instance__count__stdcell", "finish__design__instance__area__class:tap_cell"])
def test_metrics_without_a_key_fail(tmp_path, key):
    values = json.loads((CASES / "6_report.json").read_text())
    del values[key]
    metrics = tmp_path / "6_report.json"
    metrics.write_text(json.dumps(values))
    with pytest.raises(flow.FlowError):
        flow.design_size(metrics)


def test_garbled_metrics_fail(tmp_path):
    metrics = tmp_path / "6_report.json"
    metrics.write_text('{"finish__design__instance__count__stdcell": 3893,')
    with pytest.raises(flow.FlowError):
        flow.design_size(metrics)
    with pytest.raises(flow.FlowError):
        flow.design_size(tmp_path / "absent.json")


def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("NUM_CORES", "1")


def test_failed_flow_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(flow.FlowError, match="status"):
        flow.main()


def test_flow_without_reports_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "true")
    with pytest.raises(flow.FlowError, match="5_2_route.log"):
        flow.main()
