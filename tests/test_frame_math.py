# ---------------------------------------------------------------------------
# test_frame_math.py  short-frame arithmetic
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from frame_math import (FrameError, check_log, combine_runs, frame_figures,  # noqa: E402
                        read_figures)


# known answer
def test_known_answer():
    # 4 nA against a 4.9 nA reference over 128 up-clocks is 104.4898 LSB.
    figures = frame_figures(108, 3, 4e-9, 4.9e-9, 128)
    assert figures["code"] == 105
    assert figures["ideal"] == pytest.approx(104.489796, abs=1e-6)
    assert figures["error_lsb"] == pytest.approx(0.510204, abs=1e-6)
    # against the nominal 5.33 nA the ideal is 96.06004, so the gain is
    # 9.30664 % high
    assert figures["gain_error_pct"] == pytest.approx(9.306641, abs=1e-6)


# both orders
def test_counts_in_both_orders():
    forward = frame_figures(30, 2, 1e-9, 5e-9, 128)
    backward = frame_figures(2, 30, 1e-9, 5e-9, 128)
    assert forward["error_lsb"] == pytest.approx(28 - 25.6)
    assert backward["error_lsb"] == pytest.approx(-28 - 25.6)


def test_reference_scales_the_ideal():
    low = frame_figures(30, 2, 1e-9, 2.5e-9, 128)
    assert low["ideal"] == pytest.approx(51.2)


# missing or garbled counts
def test_missing_count_fails():
    with pytest.raises(FrameError, match="missing count"):
        read_figures("iref_na = 5.0\n", ("count", "iref_na"))


def test_garbled_count_fails():
    with pytest.raises(FrameError, match="not a number"):
        read_figures("count = 1O7\niref_na = 5.0\n", ("count", "iref_na"))


def test_repeated_count_fails():
    with pytest.raises(FrameError, match="twice"):
        read_figures("count = 107\ncount = 108\n", ("count",))


def test_fractional_count_fails():
    with pytest.raises(FrameError, match="whole number"):
        frame_figures(107.5, 3, 4e-9, 5e-9, 128)


def test_over_range_fails():
    with pytest.raises(FrameError, match="over range"):
        frame_figures(65535, 3, 4e-9, 5e-9, 128)


def test_reads_figures_among_other_lines():
    text = "Circuit: frame\ncount = 107\n  iref_na = 4.98e+00\nNote: done\n"
    assert read_figures(text, ("count", "iref_na")) == {"count": 107.0,
                                                       "iref_na": 4.98}


# run logs
CLEAN_LOG = """1 : condition met: stop  when v(done) > 0.8 when v(clk) < 0.9
tran simulation interrupted
count = 108
"""


def test_clean_log_passes():
    check_log(CLEAN_LOG, 0, "zero")


def test_exit_status_fails():
    with pytest.raises(FrameError, match="exited with 1"):
        check_log(CLEAN_LOG, 1, "zero")


def test_exit_status_names_the_deck_message():
    text = CLEAN_LOG + "frame error: operating point has WE at 0.73 V\n"
    with pytest.raises(FrameError, match="exited with 1 in zero: frame error: "
                                         "operating point has WE at 0.73 V"):
        check_log(text, 1, "zero")


def test_failed_operating_point_fails():
    with pytest.raises(FrameError, match="operating point failed"):
        check_log("Warning: Transient op started\n" + CLEAN_LOG, 0, "signal")


def test_failed_measure_fails():
    with pytest.raises(FrameError, match="measure failed"):
        check_log(CLEAN_LOG + "meas tran t_done failed!\n", 0, "signal")


# two runs to figures
def run(count, up_clocks=128.0, supply_ua=27.5, we_drift_mv=0.0):
    return {"count": count, "up_clocks": up_clocks, "iref_na": 4.9,
            "supply_ua": supply_ua, "we_drift_mv": we_drift_mv,
            "residue_mv": -1.0}


def test_runs_known_answer():
    figures = combine_runs(run(3), run(108, up_clocks=128.01), 4e-9)
    assert figures["count_zero"] == 3
    assert figures["count_signal"] == 108
    assert figures["ideal_lsb"] == pytest.approx(104.489796, abs=1e-6)
    assert figures["error_lsb"] == pytest.approx(0.510204, abs=1e-6)
    assert figures["iref_na"] == 4.9


def test_swapped_runs_change_the_sign():
    figures = combine_runs(run(108), run(3), 4e-9)
    assert figures["error_lsb"] == pytest.approx(-105 - 104.489796, abs=1e-6)


def test_worst_supply_in_both_orders():
    assert combine_runs(run(3, supply_ua=27.9), run(108, supply_ua=27.1),
                        4e-9)["supply_ua"] == 27.9
    assert combine_runs(run(3, supply_ua=27.1), run(108, supply_ua=27.9),
                        4e-9)["supply_ua"] == 27.9


def test_worst_drift_in_both_orders():
    assert combine_runs(run(3, we_drift_mv=-0.3), run(108, we_drift_mv=0.1),
                        4e-9)["we_drift_mv"] == pytest.approx(0.3)
    assert combine_runs(run(3, we_drift_mv=0.1), run(108, we_drift_mv=-0.3),
                        4e-9)["we_drift_mv"] == pytest.approx(0.3)


def test_unequal_up_time_fails():
    with pytest.raises(FrameError, match="whole clocks"):
        combine_runs(run(3, up_clocks=127.0), run(108), 4e-9)


def test_partial_up_clock_fails():
    with pytest.raises(FrameError, match="whole clocks"):
        combine_runs(run(3, up_clocks=127.5), run(108, up_clocks=127.5), 4e-9)


def test_missing_run_figure_fails():
    zero = run(3)
    del zero["supply_ua"]
    with pytest.raises(KeyError):
        combine_runs(zero, run(108), 4e-9)
