import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.trim_flow import DESIGN, PLATFORM, figures, route_violations, worst_slack

CASES = Path(__file__).parent / "cases" / "trim_flow"


def text(name):
    return (CASES / name).read_text()


def work_tree(root, corners="corners.rpt", route="route.log"):
    """A WORK_HOME holding the two files that the figures come from."""
    reports = root / "reports" / PLATFORM / DESIGN / "base"
    logs = root / "logs" / PLATFORM / DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_finish_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    return root


def test_known_run():
    # setup: the reset bound at slow (7.4999) under the clk group's 11.3991, and fast's 9.0282
    # hold: fast's 0.1187 under slow's 0.3617
    assert worst_slack(text("corners.rpt"), "max") == pytest.approx(7.4999)
    assert worst_slack(text("corners.rpt"), "min") == pytest.approx(0.1187)


def test_corner_order():
    # the same paths with the fast corner written first: the worst now comes second for setup
    # and first for hold
    assert worst_slack(text("corners_fast_first.rpt"), "max") == pytest.approx(7.4999)
    assert worst_slack(text("corners_fast_first.rpt"), "min") == pytest.approx(0.1187)


def test_last_iteration():
    # iterations read 190, 45, 56 and 0
    assert route_violations(text("route.log")) == 0


def test_figures(tmp_path):
    assert figures(work_tree(tmp_path)) == {
        "setup_slack_ns": pytest.approx(7.4999),
        "hold_slack_ns": pytest.approx(0.1187),
        "route_violations": 0,
    }


@pytest.mark.parametrize("corners, route", [
    (None, "route.log"),
    ("corners.rpt", None),
    ("corners_cut.rpt", "route.log"),
    ("corners_slow_only.rpt", "route.log"),
    ("corners.rpt", "route_cut.log"),
])
def test_broken_run_fails(tmp_path, corners, route):
    with pytest.raises(MeasureError):
        figures(work_tree(tmp_path, corners, route))


def test_garbled_slack():
    garbled = text("corners.rpt").replace("0.1187   slack (MET)", "n/a   slack (MET)")
    with pytest.raises(MeasureError):
        worst_slack(garbled, "min")

    # the fast hold paths run on under the setup header
    merged = text("corners.rpt").replace("finish fast report_checks -path_delay min", "")
    with pytest.raises(MeasureError):
        worst_slack(merged, "min")
