from pathlib import Path

import pytest

from coralrx import flow

CASES = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()
ROUTE = (CASES / "flow_route.rpt").read_text()
CORNERS = ["slow", "fast"]


def paths(text):
    """The listing split into its path reports, each starting at its Startpoint line."""
    blocks = text.split("Startpoint:")
    return ["Startpoint:" + block for block in blocks[1:]]


def relabel(text, first, second):
    return text.replace(f"Corner: {first}", "Corner: @").replace(
        f"Corner: {second}", f"Corner: {first}").replace("Corner: @", f"Corner: {second}")


# SLACK

def test_worst_slack_of_the_routed_listing():
    figures = flow.worst_slacks(TIMING, CORNERS)
    assert figures["setup_slack_ns"] == (pytest.approx(13.567), "slow")
    assert figures["hold_slack_ns"] == (pytest.approx(0.112), "fast")


def test_worst_slack_does_not_depend_on_the_order_of_corners():
    reversed_listing = "".join(reversed(paths(TIMING)))
    assert flow.worst_slacks(reversed_listing, CORNERS) == flow.worst_slacks(TIMING, CORNERS)
    assert flow.worst_slacks(TIMING, ["fast", "slow"]) == flow.worst_slacks(TIMING, CORNERS)


def test_worst_slack_follows_the_corner_that_holds_it():
    figures = flow.worst_slacks(relabel(TIMING, "slow", "fast"), CORNERS)
    assert figures["setup_slack_ns"] == (pytest.approx(13.567), "fast")
    assert figures["hold_slack_ns"] == (pytest.approx(0.112), "slow")


def test_violated_path_reads_negative():
    listing = TIMING.replace("0.112   slack (MET)", "-0.052   slack (VIOLATED)")
    assert flow.worst_slacks(listing, CORNERS)["hold_slack_ns"][0] == pytest.approx(-0.052)


def test_slack_with_the_wrong_verdict_fails():
    listing = TIMING.replace("0.112   slack (MET)", "-0.112   slack (MET)")
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks(listing, CORNERS)


def test_missing_corner_fails():
    slow_only = "".join(block for block in paths(TIMING) if "Corner: slow" in block)
    with pytest.raises(flow.FlowReportError, match="fast"):
        flow.worst_slacks(slow_only, CORNERS)


def test_missing_hold_paths_fail():
    setup_only = "".join(block for block in paths(TIMING) if "Path Type: max" in block)
    with pytest.raises(flow.FlowReportError, match="min"):
        flow.worst_slacks(setup_only, CORNERS)


@pytest.mark.parametrize("listing", [
    "",
    "No paths found.\n",
    TIMING.replace("0.112   slack (MET)", "0.1.12   slack (MET)"),
    TIMING[:TIMING.rindex("slack (MET)") - 20],
])
def test_empty_garbled_or_cut_listing_fails(listing):
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks(listing, CORNERS)


# ROUTER VIOLATIONS

def test_violations_are_read_at_the_last_iteration():
    assert "Number of violations = 2." in ROUTE
    assert flow.route_violations(ROUTE) == 0


def test_violations_left_at_the_end_are_counted():
    last = ROUTE.rindex("Number of violations = 0.")
    log = ROUTE[:last] + "Number of violations = 3." + ROUTE[last + len("Number of violations = 0."):]
    assert flow.route_violations(log) == 3


@pytest.mark.parametrize("log", [
    "",
    ROUTE.replace("Number of violations", "Number of warnings"),
    ROUTE.replace("Number of violations = 0.", "Number of violations = O."),
    ROUTE[:ROUTE.index("[INFO DRT-0198]")],
])
def test_missing_garbled_or_unfinished_route_log_fails(log):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(log)


# COMMAND

def test_command_prints_the_three_figures(capsys):
    status = flow.main(["--timing", str(CASES / "flow_timing.rpt"), "--route", str(CASES / "flow_route.rpt")])
    printed = capsys.readouterr().out
    assert status == 0
    assert "setup_slack_ns = 13.567" in printed
    assert "hold_slack_ns = 0.112" in printed
    assert "violations = 0" in printed


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    status = flow.main(["--timing", str(tmp_path / "none.rpt"), "--route", str(CASES / "flow_route.rpt")])
    assert status == 1
    assert capsys.readouterr().out.startswith("Error:")
