import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.post import logic_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# Route violations

def test_clean_route_gives_zero_not_an_early_iteration():
    # the first iteration left 2 violations, the last none
    assert logic_flow.route_violations(case("logic_flow_route.json")) == 0


def test_violations_after_the_last_iteration():
    assert logic_flow.route_violations(case("logic_flow_route_violations.json")) == 3


@pytest.mark.parametrize("name", ["logic_flow_route_missing.json", "logic_flow_route_garbled.json"])
def test_missing_or_garbled_metrics_fail(name):
    with pytest.raises(SystemExit):
        logic_flow.route_violations(case(name))


@pytest.mark.parametrize("value", ['"0"', "-1", "true", "1.5"])
def test_count_that_is_no_count_fails(value):
    with pytest.raises(SystemExit):
        logic_flow.route_violations('{"detailedroute__route__drc_errors": %s}' % value)


# Slack

def test_known_report_gives_worst_setup_and_hold():
    # setup: recovery 18.7579 ahead of the clk group's 13.5777; hold: removal 0.2346 ahead of 0.6353
    assert logic_flow.slacks(case("logic_flow_timing_slow.log")) == {"setup": 13.5777, "hold": 0.2346}


def test_worst_wins_with_the_groups_swapped():
    assert logic_flow.slacks(case("logic_flow_timing_swapped.log")) == {"setup": 13.5777, "hold": 0.2346}


def test_negative_slack_keeps_its_sign():
    assert logic_flow.slacks(case("logic_flow_timing_negative.log")) == {"setup": 13.5777, "hold": -0.0412}


@pytest.mark.parametrize("name", ["logic_flow_timing_garbled.log", "logic_flow_timing_no_hold.log"])
def test_garbled_or_cut_report_fails(name):
    with pytest.raises(SystemExit):
        logic_flow.slacks(case(name))


def test_empty_report_fails():
    with pytest.raises(SystemExit):
        logic_flow.slacks("")


def test_worst_line_that_disagrees_with_the_paths_fails():
    text = case("logic_flow_timing_slow.log").replace("worst slack min 0.2346", "worst slack min 0.6353")
    with pytest.raises(SystemExit):
        logic_flow.slacks(text)


def test_violated_state_with_positive_slack_fails():
    text = case("logic_flow_timing_slow.log").replace("0.2346 (MET)", "0.2346 (VIOLATED)")
    with pytest.raises(SystemExit):
        logic_flow.slacks(text)
