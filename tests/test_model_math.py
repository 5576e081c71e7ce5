# ---------------------------------------------------------------------------
# test_model_math.py  model bench arithmetic
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from model_math import (ModelError, OverRange, agreement_lsb, code,  # noqa: E402
                        conversion_ms, counts_in_range, endpoint_inl, read_conversions,
                        read_parameter, reference_margin_pct, rms_deviation,
                        section_coefficients, shaped_sequence, spectrum_integral,
                        white_deviation)

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# endpoint INL
def test_inl_known_answer():
    assert endpoint_inl([0, 1, 2, 3, 4], [0, 10, 21, 30, 40]) == pytest.approx(1.0)


def test_inl_is_a_magnitude():
    assert endpoint_inl([0, 1, 2, 3, 4], [0, 10, 18, 30, 40]) == pytest.approx(2.0)


def test_inl_takes_the_line_through_the_end_points():
    # offset 5 and gain 3 leave a straight line with no INL
    assert endpoint_inl([0, 1, 2, 3], [5, 8, 11, 14]) == pytest.approx(0.0)
    # a bent end point tilts the line: 0, 10, 20, 36 against 0, 12, 24, 36
    assert endpoint_inl([0, 1, 2, 3], [0, 10, 20, 36]) == pytest.approx(4.0)


def test_inl_worst_in_both_orders():
    assert endpoint_inl([0, 1, 2, 3, 4], [0, 13, 20, 31, 40]) == pytest.approx(3.0)
    assert endpoint_inl([0, 1, 2, 3, 4], [0, 11, 20, 33, 40]) == pytest.approx(3.0)


def test_inl_needs_ascending_currents():
    with pytest.raises(ModelError, match="ascending"):
        endpoint_inl([0, 2, 1], [0, 10, 20])


def test_inl_needs_three_points():
    with pytest.raises(ModelError, match="three"):
        endpoint_inl([0, 1], [0, 10])


# rms
def test_rms_known_answer():
    # mean 1, squared deviations 1 + 1 + 1 + 9 over n - 1 = 3
    assert rms_deviation([0, 0, 0, 4]) == pytest.approx(2.0)
    assert rms_deviation([8586, 8588]) == pytest.approx(math.sqrt(2.0))


def test_rms_needs_two_values():
    with pytest.raises(ModelError):
        rms_deviation([8586])


# conversion time
def test_conversion_time_known_answer():
    assert conversion_ms(16824, 33356) == pytest.approx(33.356)


def test_over_range_gives_no_time():
    with pytest.raises(OverRange):
        conversion_ms(65535, 34000)
    with pytest.raises(OverRange):
        conversion_ms(65535, 20000)


def test_time_at_the_limit_fails():
    with pytest.raises(ModelError):
        conversion_ms(17000, 34000)


def test_reference_margin_known_answer():
    # 16,964 scaled clocks against 17,608 allowed
    assert reference_margin_pct(33356, 16384) == pytest.approx(3.65743, abs=1e-4)
    assert reference_margin_pct(34000, 16384) == pytest.approx(0.0)


# code at 5 nA
def test_code_known_answer():
    assert code(16385, 2) == 16383
    assert code(16386, 2) == 16384


@pytest.mark.parametrize("counts", [(65535, 2), (16385, 65535)])
def test_over_range_gives_no_code(counts):
    with pytest.raises(OverRange):
        code(*counts)


def test_swapped_counts_fail():
    with pytest.raises(ModelError):
        code(2, 16385)


# agreement
def test_agreement_known_answer():
    assert agreement_lsb({"1na": 25, "4na": 101}, {"1na": 26, "4na": 102}) == 1


def test_agreement_worst_in_both_orders():
    assert agreement_lsb({"1na": 25, "4na": 104}, {"1na": 26, "4na": 101}) == 3
    assert agreement_lsb({"1na": 29, "4na": 101}, {"1na": 26, "4na": 102}) == 3
    assert agreement_lsb({"1na": 26, "4na": 101}, {"1na": 29, "4na": 102}) == 3


def test_agreement_needs_the_same_currents():
    with pytest.raises(ModelError):
        agreement_lsb({"1na": 25}, {"1na": 26, "4na": 102})
    with pytest.raises(ModelError):
        agreement_lsb({}, {})


# Icarus output
GOOD = """conversion 0 count 349 clocks 16881 folds 64 current 0.000000e+00 residue -1.5e-03
conversion 1 count 8586 clocks 25118 folds 64 current 2.500000e-09 residue -2.0e-03
jobs 2
"""


def test_reads_conversions():
    conversions = read_conversions(GOOD, 2, 64)
    assert [c["count"] for c in conversions] == [349, 8586]
    assert conversions[1]["clocks"] == 25118
    assert conversions[1]["current"] == pytest.approx(2.5e-9)
    assert conversions[0]["residue"] == pytest.approx(-1.5e-3)


def test_garbled_residue_fails():
    with pytest.raises(ModelError):
        read_conversions(GOOD.replace("residue -2.0e-03", "residue nan"), 2, 64)


def test_missing_conversion_fails():
    with pytest.raises(ModelError):
        read_conversions(GOOD.replace("conversion 1", "# conversion 1"), 2, 64)


def test_garbled_conversion_fails():
    with pytest.raises(ModelError, match="garbled"):
        read_conversions(GOOD.replace("count 8586", "count 85B6"), 2, 64)


def test_repeated_conversion_fails():
    with pytest.raises(ModelError, match="twice"):
        read_conversions(GOOD.replace("conversion 1", "conversion 0"), 2, 64)


def test_missing_job_total_fails():
    with pytest.raises(ModelError, match="total"):
        read_conversions(GOOD.replace("jobs 2\n", ""), 2, 64)


def test_short_conversion_fails():
    with pytest.raises(ModelError, match="folds"):
        read_conversions(GOOD.replace("folds 64 current 2", "folds 63 current 2"), 2, 64)


def test_over_range_is_read_and_refused_as_a_count():
    text = GOOD.replace("count 8586 clocks 25118 folds 64",
                        "count 65535 clocks 34000 folds 61")
    conversions = read_conversions(text, 2, 64)
    assert conversions[1]["count"] == 65535
    with pytest.raises(OverRange):
        counts_in_range(conversions)


# parameter file
def test_reads_a_parameter():
    path = CASES / "model_ss_0C_1v71.par"
    assert read_parameter(path, "reference_current") == pytest.approx(4.9725e-9)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.par"
    path.write_text("corner = tt_27C_1v80\ncapacitance = 2e-12\n")
    with pytest.raises(ModelError, match="missing"):
        read_parameter(path, "reference_current")


def test_garbled_parameter_fails(tmp_path):
    path = tmp_path / "garbled.par"
    path.write_text("reference_current = 5.0n\n")
    with pytest.raises(ModelError, match="not a number"):
        read_parameter(path, "reference_current")


def test_repeated_parameter_fails(tmp_path):
    path = tmp_path / "twice.par"
    path.write_text("reference_current = 5e-9\nreference_current = 4e-9\n")
    with pytest.raises(ModelError, match="twice"):
        read_parameter(path, "reference_current")


# noise sections
def test_white_deviation_known_answer():
    # 8e-28 A^2/Hz up to 500 kHz is 4e-22 A^2
    assert white_deviation(8e-28) == pytest.approx(2e-11)


def test_section_coefficients_known_answer():
    a, deviation = section_coefficients(1e3, 1e-26)
    assert a == pytest.approx(math.exp(-2 * math.pi * 1e-3))
    # level pi pole / 2 for a pole far below the clock
    assert deviation ** 2 == pytest.approx(1e-26 * math.pi * 1e3 / 2, rel=1e-4)


def test_sequence_variance_matches_the_spectrum():
    white, sections = 8e-28, [(1e3, 1e-26)]
    sequence = shaped_sequence(white, sections, 400000, seed=5)
    assert np.var(sequence) == pytest.approx(spectrum_integral(white, sections), rel=0.1)


def test_sequence_low_frequency_density_is_the_level():
    # mean of blocks of 10,000 samples: variance S(0) / (2 x 10 ms)
    sequence = shaped_sequence(0.0, [(1e3, 1e-26)], 1000000, seed=7)
    blocks = sequence.reshape(100, 10000).mean(axis=1)
    assert np.var(blocks) == pytest.approx(1e-26 / (2 * 10e-3), rel=0.35)


def test_negative_level_fails():
    with pytest.raises(ModelError):
        section_coefficients(1e3, -1e-26)
