# ---------------------------------------------------------------------------
# test_frame_math.py  short-frame arithmetic
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from frame_math import FrameError, frame_figures, read_figures  # noqa: E402


# known answer
def test_known_answer():
    # 4 nA against a 4.9 nA reference over 128 up-clocks is 104.4898 LSB.
    figures = frame_figures(108, 3, 4e-9, 4.9e-9, 128)
    assert figures["code"] == 105
    assert figures["ideal"] == pytest.approx(104.489796, abs=1e-6)
    assert figures["error_lsb"] == pytest.approx(0.510204, abs=1e-6)
    # against the nominal 5 nA the ideal is 102.4, so the gain is 2.54 % high
    assert figures["gain_error_pct"] == pytest.approx(2.539062, abs=1e-6)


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
