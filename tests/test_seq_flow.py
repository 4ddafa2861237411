"""Sequencer flow figures"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError, corner_slack, count_violations, parse_timing, read_metrics  # noqa: E402

TIMING_LOG = """\
Startpoint: _38_ (rising edge-triggered flip-flop clocked by TCK)
Endpoint: _41_ (rising edge-triggered flip-flop clocked by TCK)
   0.157   slack (MET)
setup_ns = 8.5160
hold_ns = -0.0420
slew_violations = 0
capacitance_violations = 2
fanout_violations = 1
"""


# ---- Reading one corner's timing ------------------------------------------------------------
def test_timing_log_gives_its_figures():
    figures = parse_timing(TIMING_LOG)
    assert figures["setup_ns"] == pytest.approx(8.516)
    assert figures["hold_ns"] == pytest.approx(-0.042)
    assert (figures["slew_violations"], figures["capacitance_violations"], figures["fanout_violations"]) == (0, 2, 1)


def test_missing_timing_figure_fails():
    with pytest.raises(FlowError, match="hold_ns"):
        parse_timing(TIMING_LOG.replace("hold_ns = -0.0420\n", ""))


@pytest.mark.parametrize("old, new", [
    ("hold_ns = -0.0420", "hold_ns = nan"),
    ("hold_ns = -0.0420", "hold_ns = INF"),
    ("hold_ns = -0.0420", "hold_ns = 1e+30"),
    ("setup_ns = 8.5160", "setup_ns = slack"),
    ("fanout_violations = 1", "fanout_violations = 0.5"),
])
def test_garbled_or_untimed_figure_fails(old, new):
    with pytest.raises(FlowError):
        parse_timing(TIMING_LOG.replace(old, new))


def test_repeated_timing_figure_fails():
    with pytest.raises(FlowError, match="twice"):
        parse_timing(TIMING_LOG + "setup_ns = 9.0\n")


@pytest.mark.parametrize("setup, hold, slack", [(0.3, 0.6, 0.3), (0.6, 0.3, 0.3), (8.5, -0.04, -0.04)])
def test_corner_slack_is_the_worse_check(setup, hold, slack):
    assert corner_slack({"setup_ns": setup, "hold_ns": hold}) == pytest.approx(slack)


# ---- The flow's violation counts ------------------------------------------------------------
def clean_metrics():
    metrics = {stage: {key: 0 for key in keys} for stage, keys in run_flow.VIOLATION_METRICS.items()}
    # figures that are no final count of violations
    metrics["5_2_route"]["detailedroute__route__drc_errors__iter:2"] = 13
    metrics["6_report"]["finish__timing__drv__max_slew_limit"] = 0.91
    return metrics


def test_clean_flow_has_no_violations():
    assert count_violations(clean_metrics()) == 0


def test_violations_add_up_across_stages():
    metrics = clean_metrics()
    metrics["5_2_route"]["detailedroute__route__drc_errors"] = 3
    metrics["5_2_route"]["detailedroute__antenna__violating__nets"] = 1
    metrics["6_report"]["finish__timing__drv__hold_violation_count"] = 2
    assert count_violations(metrics) == 6


def test_missing_stage_or_count_fails():
    metrics = clean_metrics()
    del metrics["5_2_route"]
    with pytest.raises(FlowError, match="5_2_route"):
        count_violations(metrics)
    metrics = clean_metrics()
    del metrics["6_report"]["finish__timing__drv__max_cap"]
    with pytest.raises(FlowError, match="max_cap"):
        count_violations(metrics)


@pytest.mark.parametrize("value", [1.5, "3", None, True, -1])
def test_count_that_is_not_a_count_fails(value):
    metrics = clean_metrics()
    metrics["5_2_route"]["detailedroute__route__drc_errors"] = value
    with pytest.raises(FlowError):
        count_violations(metrics)


def test_metrics_read_from_the_logs(tmp_path):
    for stage, values in clean_metrics().items():
        (tmp_path / f"{stage}.json").write_text(json.dumps(values))
    assert read_metrics(tmp_path) == clean_metrics()
    (tmp_path / "5_2_route.json").write_text("{ drc: ")
    with pytest.raises(FlowError, match="not JSON"):
        read_metrics(tmp_path)
