# Tests of the flow report parsing

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from flow import FlowError, design_size, route_violations, worst_slack  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 91 violations.
[INFO DRT-0199]   Number of violations = 91.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:net51 net:VSS
\tbbox = (110.2800, 105.5200) - (110.3000, 105.6950) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_0133_
\tbbox = (87.7400, 92.1250) - (87.9400, 92.2550) on Layer Metal2
violation type: Short
\tsrcs: net:_0222_ net:net164
\tbbox = (12.0000, 40.1000) - (12.2000, 40.3000) on Layer Metal3
"""

STA_LOG = """\
Parasitics: SPEF build/flow/orfs/results/ihp-sg13g2/channel_ctrl/base/6_final.spef
             5.1419   slack (MET)
setup_slack_ns = 5.1419
hold_slack_ns = -0.0312
"""


def test_violations_take_the_last_iteration():
    assert route_violations(ROUTE_LOG, DRC_REPORT) == 3


def test_clean_route_has_an_empty_report():
    clean = ROUTE_LOG.replace("= 3.", "= 0.")
    assert route_violations(clean, "") == 0


def test_report_that_disagrees_fails():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG, "")


def test_unfinished_route_fails():
    unfinished = ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        route_violations(unfinished, DRC_REPORT)


def test_garbled_route_log_fails():
    with pytest.raises(FlowError):
        route_violations("Number of violations: three\n", DRC_REPORT)


def test_worst_slack_is_the_hold_miss():
    worst, both = worst_slack(STA_LOG)
    assert worst == pytest.approx(-0.0312)
    assert both["setup_slack_ns"] == pytest.approx(5.1419)


def test_worst_slack_in_the_other_order():
    swapped = "setup_slack_ns = -0.25\nhold_slack_ns = 0.125\n"
    assert worst_slack(swapped)[0] == pytest.approx(-0.25)


def test_missing_slack_fails():
    with pytest.raises(FlowError):
        worst_slack(STA_LOG.replace("hold_slack_ns = -0.0312\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        worst_slack(STA_LOG.replace("-0.0312", "INF"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        worst_slack("setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n")


def test_design_size_from_final_metrics():
    metrics = {"finish__design__instance__count__stdcell": 703, "finish__design__die__area": 32400.0}
    assert design_size(json.dumps(metrics)) == (703, 32400.0)


def test_missing_metric_fails():
    with pytest.raises(FlowError):
        design_size(json.dumps({"finish__design__die__area": 32400.0}))
    with pytest.raises(FlowError):
        design_size("{not json")
