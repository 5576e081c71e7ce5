# ---------------------------------------------------------------------------
# test_logic_reports.py  figures from logic simulations and flow reports
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from logic_reports import (ReportError, check_setup_clean, check_simulation,  # noqa: E402
                           count_antenna_violations, count_drc_violations,
                           read_count, read_figure, read_slack, worst_slack)

CASES = ROOT / "tests" / "cases"


# name = value lines
def test_reads_a_count_among_other_lines():
    text = "FAIL short at 5 ns: count expected 3, seen 4\nchecks = 120\nfailures = 2\n"
    assert read_count(text, "failures") == 2
    assert read_count(text, "checks") == 120


def test_missing_figure_fails():
    with pytest.raises(ReportError, match="not in the report"):
        read_count("checks = 120\n", "failures")


def test_garbled_figure_fails():
    with pytest.raises(ReportError, match="not a number"):
        read_count("failures = O\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(ReportError, match="2 times"):
        read_count("failures = 0\nfailures = 1\n", "failures")


def test_nan_fails():
    with pytest.raises(ReportError, match="not finite"):
        read_figure("hold_slack_ns = nan\n", "hold_slack_ns")


def test_fraction_or_negative_is_no_count():
    with pytest.raises(ReportError, match="not a count"):
        read_count("unknown_outputs = 0.5\n", "unknown_outputs")
    with pytest.raises(ReportError, match="not a count"):
        read_count("unknown_outputs = -1\n", "unknown_outputs")


# simulation end
def test_whole_simulation_passes():
    check_simulation("failures = 0\nend of logic bench\n", 0, "end of logic bench")


def test_simulation_without_its_end_fails():
    with pytest.raises(ReportError, match="did not reach"):
        check_simulation("failures = 0\n", 0, "end of logic bench")


def test_simulation_with_bad_status_fails():
    with pytest.raises(ReportError, match="status 1"):
        check_simulation("FATAL: model\nend of logic bench\n", 1, "end of logic bench")


# detailed-route DRC
def test_known_drc_report():
    # Two registers moved by 460 nm on a routed copy of the sequencer.
    assert count_drc_violations((CASES / "logic_drc_shorts.rpt").read_text()) == 18


def test_empty_drc_report_is_clean():
    assert count_drc_violations("") == 0


def test_cut_drc_report_fails():
    text = (CASES / "logic_drc_shorts.rpt").read_text().splitlines()
    with pytest.raises(ReportError, match="ends inside"):
        count_drc_violations("\n".join(text[:4]))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="not understood"):
        count_drc_violations("Number of violations = 0\n")


# antennas
def test_antenna_counts_add():
    log = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert count_antenna_violations(log) == 5


def test_last_antenna_summary_counts():
    log = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 7 pin violations.\n"
           "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n")
    assert count_antenna_violations(log) == 1


def test_missing_antenna_summary_fails():
    with pytest.raises(ReportError, match="antenna summary"):
        count_antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# constraints
def test_clean_check_setup_passes():
    check_setup_clean("read_spef\ncheck_setup start\ncheck_setup end\nStartpoint: comp\n")


def test_unconstrained_endpoints_fail():
    text = ("check_setup start\nWarning: There are 2 unconstrained endpoints.\n"
            "  done\n  up\ncheck_setup end\n")
    with pytest.raises(ReportError, match="2 unconstrained endpoints"):
        check_setup_clean(text)


def test_missing_check_setup_fails():
    with pytest.raises(ReportError, match="did not run"):
        check_setup_clean("check_setup start\nsetup_slack_ns = 1.0\n")


# slack
def test_known_timing_log():
    text = (CASES / "logic_timing_slow.log").read_text()
    assert read_slack(text, "setup_slack_ns") == pytest.approx(395.1303)
    assert read_slack(text, "hold_slack_ns") == pytest.approx(0.8642)


def test_untimed_slack_fails():
    with pytest.raises(ReportError, match="no path"):
        read_slack("setup_slack_ns = 1e+30\n", "setup_slack_ns")


def test_missing_slack_fails():
    with pytest.raises(ReportError, match="not in the report"):
        read_slack("setup_slack_ns = 395.1\n", "hold_slack_ns")


def test_worst_slack_in_both_orders():
    assert worst_slack(395.13, 0.86) == 0.86
    assert worst_slack(0.86, 395.13) == 0.86


def test_negative_slack_keeps_its_sign():
    assert worst_slack(-0.2, 0.1) == -0.2
    assert worst_slack(0.1, -0.2) == -0.2
