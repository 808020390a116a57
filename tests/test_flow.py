"""Sequencer flow reports"""

import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

REPORT = """OpenROAD 26Q2
report: setup_slack_slow_ns = 0.0133
report: hold_slack_slow_ns = 0.8211
report: setup_slack_fast_ns = 1.2445
report: hold_slack_fast_ns = 0.3023
report: max_slew = 0
report: max_capacitance = 0
report: max_fanout = 0
report: antenna = 2
"""


def test_report_lines_are_read():
    figures = flow_run.report_figures(REPORT, "flow.log")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.0133)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.3023)
    assert figures["antenna"] == 2


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("report: hold_slack_fast_ns = 0.3023\n", ""),
        lambda text: text.replace("report: antenna = 2", "report: antenna = two"),
        lambda text: text.replace("report: max_slew = 0", "report: max_slew 0"),
        lambda text: text + "report: antenna = 0\n",
        lambda text: text.split("report: max_fanout")[0] + "Signal 11 received\n",
    ],
    ids=["missing", "not a number", "unread", "twice", "crash"],
)
def test_damaged_report_fails(damage):
    with pytest.raises(flow_run.FlowError):
        flow_run.report_figures(damage(REPORT), "flow.log")


def test_klayout_markers_are_counted(tmp_path):
    (tmp_path / "6_drc.lyrdb").write_text((CASES / "flow" / "two_markers.lyrdb").read_text())
    assert flow_run.klayout_drc(tmp_path) == 2


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.klayout_drc(tmp_path)
    with pytest.raises(flow_run.FlowError):
        flow_run.route_drc(tmp_path)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors__iter:0": 18}')
    with pytest.raises(flow_run.FlowError):
        flow_run.route_drc(tmp_path)
