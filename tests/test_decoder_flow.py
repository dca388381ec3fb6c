"""Decoder flow figures from report excerpts with known answers."""

from pathlib import Path

import pytest

from nooktrim import decoder_flow
from nooktrim.decoder_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"
CHECKS = (CASES / "decoder_final_checks.log").read_text()
ROUTE = (CASES / "decoder_route.log").read_text()
DRC = (CASES / "decoder_drc_count.rpt").read_text()


def test_known_reports_give_their_figures():
    found = decoder_flow.figures(CHECKS, ROUTE, DRC)
    assert found["setup_slack_slow_ns"] == pytest.approx(47.6027)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.4192)
    assert found["setup_slack_ns"] == pytest.approx(47.6027)
    assert found["hold_slack_ns"] == pytest.approx(0.4192)
    assert found["route_violations"] == 0
    assert found["violations"] == 0


def test_route_count_is_the_last_iteration():
    assert decoder_flow.route_violations(ROUTE) == 0
    assert decoder_flow.route_violations(ROUTE + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_violations_add_up():
    checks = CHECKS.replace("antenna_violations = 0", "antenna_violations = 2")
    route = ROUTE + "[INFO DRT-0199]   Number of violations = 3.\n"
    found = decoder_flow.figures(checks, route, "5\n")
    assert (found["antenna_violations"], found["route_violations"], found["drc_violations"]) == (2, 3, 5)
    assert found["violations"] == 10


def test_worst_slack_is_over_both_corners():
    checks = CHECKS.replace("hold_slack_slow_ns = 0.7268", "hold_slack_slow_ns = -0.0500")
    assert decoder_flow.figures(checks, ROUTE, DRC)["hold_slack_ns"] == pytest.approx(-0.05)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no finished run"):
        decoder_flow.reread(tmp_path)
    with pytest.raises(FlowError, match="can't read"):
        decoder_flow.read(tmp_path / "6_drc_count.rpt")


@pytest.mark.parametrize("checks", [
    "",
    CHECKS.replace("hold_slack_fast_ns = 0.4192\n", ""),
    CHECKS.replace("setup_slack_slow_ns = 47.6027", "setup_slack_slow_ns = INF"),
    CHECKS.replace("setup_slack_slow_ns = 47.6027", "setup_slack_slow_ns = nan"),
    CHECKS.replace("setup_slack_slow_ns = 47.6027", "setup_slack_slow_ns = 1e+30"),
    CHECKS.replace("setup_slack_slow_ns = 47.6027", "setup_slack_slow_ns =47.6"),
    CHECKS.replace("constraint_warnings = 0", "constraint_warnings = 19"),
    CHECKS.replace("antenna_violations = 0", "antenna_violations = 0.5"),
    CHECKS + "antenna_violations = 0\n",
])
def test_garbled_checks_fail(checks):
    with pytest.raises(FlowError):
        decoder_flow.figures(checks, ROUTE, DRC)


@pytest.mark.parametrize("route", [
    "",
    ROUTE.replace("Number of violations = 0.", "Number of violations = many."),
])
def test_garbled_route_log_fails(route):
    with pytest.raises(FlowError):
        decoder_flow.figures(CHECKS, route, DRC)


@pytest.mark.parametrize("drc", ["", "grep: 6_drc.lyrdb: No such file or directory\n", "0\n1\n"])
def test_garbled_drc_count_fails(drc):
    with pytest.raises(FlowError):
        decoder_flow.figures(CHECKS, ROUTE, drc)
