# ==============================================================================
# test_decoder_flow.py    Report parsing of the decoder's flow script
# ==============================================================================

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES      = REPOSITORY / "tests" / "cases"

sys.path.insert(0, str(REPOSITORY / "flow"))
from decoder_flow import (  # noqa: E402
    CornerSlack, FlowError, corner_slack, read_report, route_violations, same_circuit, worst_of,
    write_config,
)

DRC_REPORT   = (CASES / "decoder_flow_drc.rpt").read_text()
DRC_METRICS  = (CASES / "decoder_flow_route.json").read_text()
TIMING       = (CASES / "decoder_flow_timing.rpt").read_text()


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_violations_counted_from_both_reports():
    assert route_violations(DRC_METRICS, DRC_REPORT) == 3


def test_clean_route_has_an_empty_report():
    assert route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


def test_reports_that_disagree_fail():
    with pytest.raises(FlowError, match="metrics give 0 violations and its report 3"):
        route_violations('{"detailedroute__route__drc_errors": 0}', DRC_REPORT)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_report(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("report", [
    DRC_REPORT.replace("on Layer Metal3", "on Metal3"),
    DRC_REPORT.replace("\tsrcs:", "srcs:", 1),
    DRC_REPORT.rsplit("\n", 2)[0] + "\n",
    "Number of violations = 0\n",
])
def test_garbled_drc_report_fails(report):
    with pytest.raises(FlowError):
        route_violations(DRC_METRICS, report)


@pytest.mark.parametrize("metrics", [
    "",
    DRC_METRICS[:40],
    '{"detailedroute__route__drc_errors__iter:0": 12}',
    '{"detailedroute__route__drc_errors": "3"}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": -1}',
    "[3]",
])
def test_garbled_metrics_fail(metrics):
    with pytest.raises(FlowError):
        route_violations(metrics, DRC_REPORT)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_slack_reads_setup_and_hold():
    slack = corner_slack(TIMING)
    assert slack.setup == pytest.approx(8.5623, abs=1e-6)
    assert slack.hold == pytest.approx(0.8021, abs=1e-6)
    assert slack.worst == pytest.approx(0.8021, abs=1e-6)


def test_worst_is_setup_when_setup_is_smaller():
    text = TIMING.replace("max 8.5623", "max -0.3100").replace("min 0.8021", "min 0.4500")
    assert corner_slack(text).worst == pytest.approx(-0.31)


@pytest.mark.parametrize("setup, hold", [(-0.2, 0.5), (0.5, -0.2)])
def test_worst_of_either_order(setup, hold):
    assert CornerSlack(setup=setup, hold=hold).worst == -0.2
    assert worst_of(setup, hold) == worst_of(hold, setup) == -0.2


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("worst slack min 0.8021\n", ""),
    TIMING.replace("worst slack max 8.5623", "worst slack max INF"),
    TIMING.replace("worst slack max 8.5623", "worst slack max 8.56.23"),
    TIMING + "worst slack min 0.9000\n",
    TIMING.replace("timed checks 60", "timed checks 59"),
    TIMING.replace("outputs 30\n", ""),
    TIMING.replace("outputs 30", "outputs 0").replace("timed checks 60", "timed checks 0"),
    TIMING + "unconstrained therm_b[3] min\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(FlowError):
        corner_slack(text)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_config_fills_every_placeholder(tmp_path):
    text = write_config((REPOSITORY / "flow" / "config.mk").read_text(), tmp_path)
    assert f"{tmp_path}/synth/dahlo_decoder.v" in text
    assert "@" not in text


def test_unknown_placeholder_fails(tmp_path):
    with pytest.raises(FlowError, match="@OTHER@"):
        write_config("export SDC_FILE = @OTHER@/decoder.sdc\n", tmp_path)


# ------------------------------------------------------------------------------
# Simulated netlist
# ------------------------------------------------------------------------------

DECK = """* dahlo_decoder
* Sources sha256 {digest}
.subckt dahlo_decoder code0 en therm0 vdd vss
X_00_ code0 en therm0 vdd vss sg13g2_and2_1
.ends
"""


def test_decks_differing_only_in_their_hash_match():
    assert same_circuit(DECK.format(digest="9f17"), DECK.format(digest="38e9"))


def test_decks_with_another_cell_differ():
    assert not same_circuit(DECK.format(digest="9f17"),
                            DECK.format(digest="9f17").replace("and2_1", "and2_2"))
