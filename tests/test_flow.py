# ==============================================================================
# test_flow.py
# Tests of the counter flow's violation and slack figures
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from tally import MeasurementError, flow

CASES = Path(__file__).parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
GDS_REPORT = (CASES / "flow_drc.lyrdb").read_text()
SLOW = (CASES / "flow_sta_slow.rpt").read_text()
FAST = (CASES / "flow_sta_fast.rpt").read_text()


@pytest.fixture
def run(tmp_path):
    """Run folder laid out as the flow script leaves it."""
    (tmp_path / "logs").mkdir()
    (tmp_path / "reports").mkdir()
    shutil.copy(CASES / "flow_route.log", tmp_path / flow.ROUTE_LOG)
    shutil.copy(CASES / "flow_route_drc.rpt", tmp_path / flow.DRC_REPORT)
    shutil.copy(CASES / "flow_drc.lyrdb", tmp_path / flow.GDS_REPORT)
    shutil.copy(CASES / "flow_sta_slow.rpt", tmp_path / "reports/sta_slow.rpt")
    shutil.copy(CASES / "flow_sta_fast.rpt", tmp_path / "reports/sta_fast.rpt")
    return tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines())


# Violations

def test_violations_known_answer():
    assert flow.drc_count(ROUTE_LOG, DRC_REPORT) == 2
    assert flow.gds_drc_count(GDS_REPORT) == 1
    assert flow.antenna_count(ROUTE_LOG) == 1


def test_clean_route_needs_its_zero_line():
    log = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.drc_count(log, "") == 0
    with pytest.raises(MeasurementError):
        flow.drc_count("[INFO DRT-0198] Complete detail routing.\n", "")


def test_drc_report_must_match_log():
    with pytest.raises(MeasurementError, match="lists 1"):
        flow.drc_count(ROUTE_LOG, DRC_REPORT.split("violation type: Short")[0])


def test_clean_gds_report():
    clean = GDS_REPORT.split("<items>")[0] + "<items>\n </items>\n</report-database>\n"
    assert flow.gds_drc_count(clean) == 0


@pytest.mark.parametrize("text", ["", GDS_REPORT[:200], "<report-database/>"])
def test_garbled_gds_report_fails(text):
    with pytest.raises(MeasurementError):
        flow.gds_drc_count(text)


def test_missing_antenna_check_fails():
    log = "".join(line for line in ROUTE_LOG.splitlines(keepends=True) if "ANT-0002" not in line)
    with pytest.raises(MeasurementError):
        flow.antenna_count(log)


# Slacks

def test_slacks_known_answer():
    assert flow.corner_slacks(SLOW, "slow") == (1.2345, 0.3613)
    assert flow.corner_slacks(FAST, "fast") == (6.1318, 0.1719)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picked_in_either_order(order):
    slacks = {"slow": (-0.05, 0.40), "fast": (2.00, -0.01)}
    assert flow.worst_slacks({corner: slacks[corner] for corner in order}) == (-0.05, -0.01)
    swapped = {"slow": (2.00, -0.01), "fast": (-0.05, 0.40)}
    assert flow.worst_slacks({corner: swapped[corner] for corner in order}) == (-0.05, -0.01)


@pytest.mark.parametrize("text", [
    SLOW.replace("worst slack max 1.2345", "worst slack max abc"),
    SLOW.replace("worst slack max 1.2345", "worst slack max INF"),
    SLOW.replace("worst slack min 0.3613\n", ""),
    SLOW.replace("worst slack min 0.3613", "worst slack min 0.3613\nworst slack min 0.5"),
    SLOW.replace("corner slow", "corner fast"),
    "",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(MeasurementError):
        flow.corner_slacks(text, "slow")


# Whole run folder

def test_main_prints_figures(run, capsys):
    assert flow.main([str(run)]) == 0
    assert figures(capsys.readouterr().out) == {
        "violations": "4", "setup_slack_ns": "1.2345", "hold_slack_ns": "0.1719"}


def test_main_worst_from_either_corner(run, capsys):
    (run / "reports/sta_slow.rpt").write_text(SLOW.replace("min 0.3613", "min -0.0200"))
    (run / "reports/sta_fast.rpt").write_text(FAST.replace("max 6.1318", "max -0.3000"))
    assert flow.main([str(run)]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == ("-0.3", "-0.02")


@pytest.mark.parametrize("name", [flow.ROUTE_LOG, flow.DRC_REPORT, flow.GDS_REPORT,
                                  "reports/sta_slow.rpt", "reports/sta_fast.rpt"])
def test_main_missing_report_prints_nothing(run, capsys, name):
    (run / name).unlink()
    assert flow.main([str(run)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error:" in captured.err


def test_main_garbled_report_prints_nothing(run, capsys):
    (run / "reports/sta_fast.rpt").write_text(FAST.replace("6.1318", "6.13.18"))
    assert flow.main([str(run)]) == 1
    assert capsys.readouterr().out == ""
