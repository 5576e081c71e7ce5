# ---------------------------------------------------------------------------
# test_model_frame_bench.py  short-frame agreement figures
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from model_frame_bench import frame_figures  # noqa: E402
from model_math import ModelError  # noqa: E402

RESIDUES = {"zero": -3.1, "1na": -2.3, "4na": -2.4}


def figures(model, transistor):
    return frame_figures(model, transistor, 5.0535e-9, 5.0535e-9, RESIDUES, RESIDUES)


# known answer
def test_codes_after_each_side_own_zero_frame():
    result = figures({"zero": 3, "1na": 28, "4na": 104},
                     {"zero": 4, "1na": 30, "4na": 105})
    assert result["code_1na_model"] == 25
    assert result["code_4na_model"] == 101
    assert result["code_1na_transistor"] == 26
    assert result["code_4na_transistor"] == 101
    assert result["agreement_lsb"] == 1
    # 128 up-clocks of 4 nA against 5.0535 nA
    assert result["ideal_4na_transistor"] == pytest.approx(101.3159, abs=1e-4)


# both orders
def test_agreement_is_the_worst_current_either_way():
    model = {"zero": 3, "1na": 28, "4na": 107}
    transistor = {"zero": 3, "1na": 29, "4na": 105}
    assert figures(model, transistor)["agreement_lsb"] == 2
    assert figures(transistor, model)["agreement_lsb"] == 2
    model = {"zero": 3, "1na": 31, "4na": 105}
    assert figures(model, transistor)["agreement_lsb"] == 2


def test_zero_frame_enters_with_its_sign():
    # a model zero frame one count high lowers both model codes by one
    result = figures({"zero": 4, "1na": 29, "4na": 105},
                     {"zero": 3, "1na": 29, "4na": 105})
    assert result["code_1na_model"] == 25
    assert result["agreement_lsb"] == 1


# missing input
def test_missing_frame_fails():
    with pytest.raises(KeyError):
        figures({"zero": 3, "1na": 28}, {"zero": 3, "1na": 29, "4na": 105})
