# ------------------------------------------------------------------------------
# test_flow_figures.py    Known-answer tests of the flow figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402

ROUTED = """[INFO DRT-0199]   Number of violations = 78.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""


def report(paths):
    lines = []
    for kind, slack in paths:
        lines += [f"Path Type: {kind}", "", f"   {slack:.2f}   slack (MET)", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------ routing
def test_last_router_count_and_antennas_add_up():
    assert flow_figures.route_violations(ROUTED.format(last=3, nets=2, pins=1)) == 6
    assert flow_figures.route_violations(ROUTED.format(last=0, nets=0, pins=0)) == 0


def test_unfinished_routing_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_antenna_check_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0198] x\n")


# ------------------------------------------------------------------ timing
def test_worst_setup_and_hold_in_either_order():
    assert flow_figures.worst_slacks(report([("max", 2.0), ("max", -5.7), ("min", 0.3), ("min", 0.12)])) == (-5.7, 0.12)
    assert flow_figures.worst_slacks(report([("min", 0.12), ("min", 0.3), ("max", -5.7), ("max", 2.0)])) == (-5.7, 0.12)


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow_figures.worst_slacks(report([("max", 4.0), ("min", 0.25)]))
    assert setup == pytest.approx(4.0)
    assert hold == pytest.approx(0.25)


def test_missing_hold_report_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst_slacks(report([("max", 1.0)]))


def test_garbled_slack_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst_slacks("Path Type: max\n  n/a   slack (MET)\nPath Type: min\n 0.1 slack (MET)\n")


def test_missing_work_folder_fails(tmp_path):
    assert flow_figures.main(tmp_path / "none") == 1
