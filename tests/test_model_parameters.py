# ---------------------------------------------------------------------------
# test_model_parameters.py  parameter file, noise fits and corner headers
# ---------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from model_parameter_math import (ParameterError, align_clocks,  # noqa: E402
                                  corner_header, decade_poles, edge_step,
                                  fit_shaped_noise, format_parameters,
                                  low_reference,
                                  parse_parameters, ramp_at, read_spectrum,
                                  read_waveform, shaped_noise,
                                  window_code_noise)
from model_parameters import read_corners, worst_case  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = (ROOT / "tests" / "fixtures" / "signoff_header_ss_0C_1v71.spice").read_text()
CORNERS = {corner["name"]: corner for corner in read_corners()}

FREQUENCY = np.logspace(0, 4, 81)
POLES = decade_poles(0.1, 1e4)


def sample_parameters():
    parameters = {
        "corner": "ss_0C_1v71",
        "reference_current": 4.97e-9,
        "pedestal_current": 99e-12,
        "we_leakage_current": 6e-12,
        "capacitance": 2.36e-12,
        "align_voltage": 0.30,
        "leakage_current": -2e-16,
        "threshold_noise": 1.5e-4,
        "loop_crossover": 0.55,
        "isns_noise_current": 2.6e-9,
        "isns_noise_white": 6e-28,
        "reference_noise_white": 5e-28,
        "fold_charge_points": 2,
        "fold_charge_current_1": 1e-10,
        "fold_charge_1": -1e-16,
        "down_edge_charge_1": 1.2e-15,
        "fold_charge_current_2": 5e-9,
        "fold_charge_2": -7e-17,
        "down_edge_charge_2": 1.3e-15,
        "isns_noise_poles": 1,
        "isns_noise_pole_1": 1.0,
        "isns_noise_level_1": 4e-27,
        "reference_noise_poles": 1,
        "reference_noise_pole_1": 10.0,
        "reference_noise_level_1": 0.0,
    }
    return parameters


# ---------------------------------------------------------------------------
# Noise fit
# ---------------------------------------------------------------------------

def test_fit_returns_white_and_one_pole():
    spectrum = shaped_noise(FREQUENCY, 4e-28, [100.0], [3e-27])
    white, levels, error = fit_shaped_noise(FREQUENCY, spectrum, POLES)
    assert white == pytest.approx(4e-28, rel=1e-6)
    assert levels[POLES.index(100.0)] == pytest.approx(3e-27, rel=1e-6)
    others = [level for pole, level in zip(POLES, levels) if pole != 100.0]
    assert max(others) < 1e-33
    assert error < 1e-6


def test_fit_shows_factor_of_two():
    spectrum = shaped_noise(FREQUENCY, 4e-28, [10.0], [2e-27])
    white, levels, _ = fit_shaped_noise(FREQUENCY, 2 * spectrum, POLES)
    assert white == pytest.approx(8e-28, rel=1e-6)
    assert levels[POLES.index(10.0)] == pytest.approx(4e-27, rel=1e-6)


def test_fit_keeps_levels_nonnegative():
    # A rising spectrum has no exact fit with non-negative levels.
    spectrum = 1e-28 * (1 + FREQUENCY / 1e3)
    white, levels, error = fit_shaped_noise(FREQUENCY, spectrum, POLES)
    assert white > 0
    assert min(levels) >= 0
    assert error > 0.1


@pytest.mark.parametrize("garble", ["negative", "nan", "short", "order"])
def test_fit_refuses_garbled_spectrum(garble):
    frequency = FREQUENCY.copy()
    spectrum = shaped_noise(frequency, 4e-28, [100.0], [3e-27])
    if garble == "negative":
        spectrum[10] = -spectrum[10]
    elif garble == "nan":
        spectrum[10] = math.nan
    elif garble == "short":
        frequency, spectrum = frequency[:5], spectrum[:5]
    else:
        frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(ParameterError):
        fit_shaped_noise(frequency, spectrum, POLES)


def test_read_spectrum_squares_density():
    frequency, spectrum = read_spectrum(" 1.0 2e-14 \n 10.0 3e-14 \n")
    assert list(frequency) == [1.0, 10.0]
    assert spectrum == pytest.approx([4e-28, 9e-28])


@pytest.mark.parametrize("text", ["", "1.0 2e-14 5\n", "1.0 abc\n"])
def test_read_spectrum_refuses_garbled_file(text):
    with pytest.raises(ParameterError):
        read_spectrum(text)


def test_decade_poles():
    assert decade_poles(0.1, 1e3) == pytest.approx([0.1, 1, 10, 100, 1000])
    with pytest.raises(ParameterError):
        decade_poles(3, 1e3)


# ---------------------------------------------------------------------------
# Code noise through the fold windows
# ---------------------------------------------------------------------------

def test_white_noise_code_follows_parseval():
    # White noise S0 over 64 windows of T gives a charge variance of
    # S0 64 T / 2, here (5e-28 x 64 x 256 us / 2)^0.5 = 64 fC = 12.8 LSB.
    grid = np.linspace(1e-3, 2e5, 4000001)
    code = window_code_noise(grid, np.full(grid.shape, 5e-28), 5e-9)
    expected = math.sqrt(5e-28 * 64 * 256e-6 / 2) / 5e-15
    assert code == pytest.approx(expected, rel=0.01)
    double = window_code_noise(grid, np.full(grid.shape, 1e-27), 5e-9)
    assert double == pytest.approx(expected * math.sqrt(2), rel=0.01)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_parameter_file_round_trip():
    text = format_parameters(sample_parameters(), ["made by a test"])
    assert text.startswith("# made by a test\n")
    parsed = parse_parameters(text)
    assert parsed["corner"] == "ss_0C_1v71"
    assert parsed["fold_charge_points"] == 2
    assert parsed["leakage_current"] == pytest.approx(-2e-16)
    assert parsed["fold_charge_2"] == pytest.approx(-7e-17)
    assert parsed["down_edge_charge_2"] == pytest.approx(1.3e-15)


@pytest.mark.parametrize("name", ["reference_current", "fold_charge_2",
                                  "down_edge_charge_1",
                                  "isns_noise_level_1", "corner",
                                  "reference_noise_poles"])
def test_missing_parameter_fails(name):
    parameters = sample_parameters()
    del parameters[name]
    with pytest.raises(ParameterError):
        format_parameters(parameters)


@pytest.mark.parametrize("name, value", [
    ("reference_current", math.nan), ("capacitance", math.inf),
    ("threshold_noise", "0.1mV"), ("corner", "ss 0C"),
    ("fold_charge_points", 1.5), ("reference_current", -5e-9),
    ("isns_noise_level_1", -1e-28), ("fold_charge_current_2", 5e-11),
    ("down_edge_charge_1", "1.2fC")])
def test_bad_value_fails(name, value):
    parameters = sample_parameters()
    parameters[name] = value
    with pytest.raises(ParameterError):
        format_parameters(parameters)


def test_unknown_parameter_fails():
    parameters = sample_parameters()
    parameters["fold_charge_3"] = 1e-17
    with pytest.raises(ParameterError):
        format_parameters(parameters)


@pytest.mark.parametrize("line", ["capacitance 2e-12", "capacitance = ",
                                  "corner = tt_27C_1v80"])
def test_garbled_file_fails(line):
    text = format_parameters(sample_parameters()) + line + "\n"
    with pytest.raises(ParameterError):
        parse_parameters(text)


# ---------------------------------------------------------------------------
# Switch edges
# ---------------------------------------------------------------------------

# Up ramp of 2.5 uV/us to an edge at 400 us, a step of +0.6 mV, a settling
# glitch of 5 mV for 0.5 us, then a down ramp of -2.5 mV/ms.
def edge_waveform():
    time = np.arange(380e-6, 410e-6, 0.1e-6)
    value = np.where(time < 400e-6, 0.01 + 2.5 * (time - 400e-6),
                     0.0106 - 2.5 * (time - 400e-6))
    value = np.where((time >= 400e-6) & (time < 400.5e-6), value + 5e-3, value)
    return time, value


def test_edge_step_known_answer():
    time, value = edge_waveform()
    step = edge_step(time, value, 400e-6, (385e-6, 399.5e-6), (401e-6, 405e-6))
    assert step == pytest.approx(0.6e-3, abs=1e-9)


def test_ramp_at_extrapolates_to_the_edge():
    time, value = edge_waveform()
    assert ramp_at(time, value, (401e-6, 405e-6), 400e-6) == pytest.approx(0.0106)
    assert ramp_at(time, value, (385e-6, 399.5e-6), 400e-6) == pytest.approx(0.01)


@pytest.mark.parametrize("edge, before, after", [
    (400e-6, (385e-6, 399.5e-6), (370e-6, 375e-6)),
    (400e-6, (385e-6, 399.5e-6), (401e-6, 420e-6)),
    (400e-6, (385e-6, 399.5e-6), (401e-6, 401.15e-6)),
    (400e-6, (385e-6, 399.5e-6), (405e-6, 401e-6)),
    (402e-6, (385e-6, 399.5e-6), (401e-6, 405e-6))])
def test_edge_step_refuses_bad_windows(edge, before, after):
    time, value = edge_waveform()
    with pytest.raises(ParameterError):
        edge_step(time, value, edge, before, after)


def test_read_waveform():
    time, value = read_waveform(" 1.0e-06  3.0e-01\n 1.1e-06  2.9e-01\n")
    assert list(time) == [1.0e-6, 1.1e-6]
    assert list(value) == [0.3, 0.29]


@pytest.mark.parametrize("text", ["", "1e-6 0.3 0.2\n", "1e-6 x\n",
                                  "1e-6 0.3\n1e-6 0.2\n", "1e-6 nan\n"])
def test_read_waveform_refuses_garbled_file(text):
    with pytest.raises(ParameterError):
        read_waveform(text)


def test_deck_edges_known_answer(tmp_path):
    from model_parameters import DOWN_EDGE, RELEASE_EDGE, down_edge_step, release_level
    time = np.arange(0, 670e-6, 0.1e-6)
    value = 0.3 - 2.5 * (time - RELEASE_EDGE)
    value = np.where(time < DOWN_EDGE, value, value + 0.58e-3)
    path = tmp_path / "edges"
    path.write_text("".join(f" {t:.12e}  {v:.12e}\n" for t, v in zip(time, value)))
    assert release_level(path) == pytest.approx(0.3, abs=1e-9)
    assert down_edge_step(path) == pytest.approx(0.58e-3, abs=1e-9)


# ---------------------------------------------------------------------------
# Corner headers
# ---------------------------------------------------------------------------

def kit_lines(text):
    return [line for line in text.splitlines()
            if "parameters_" in line or "corners/" in line or "rescap/" in line]


def test_header_of_typical_corner():
    text = corner_header(HEADER, CORNERS["tt_27C_1v80"])
    lines = text.splitlines()
    assert lines[0] == "* tt_27C_1v80"
    assert ".param MC_MM_SWITCH=0" in lines
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert ".option seed=1 reltol=1e-4" in lines
    kit = "\n".join(kit_lines(text))
    for part in ("parameters_fet_tt.spice", "parameters_res_nom.spice",
                 "parameters_cap_nom.spice", "corners/tt.spice",
                 "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"):
        assert part in kit
    assert "_ss" not in kit and "high" not in kit and "/ss" not in kit


def test_header_of_fast_corner_with_mismatch():
    text = corner_header(HEADER, CORNERS["ff_70C_1v89"], seed=7)
    lines = text.splitlines()
    assert lines[0] == "* ff_70C_1v89"
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=7 reltol=1e-4" in lines
    assert ".temp 70" in lines and ".param vdd=1.89" in lines
    kit = "\n".join(kit_lines(text))
    for part in ("parameters_fet_ff.spice", "parameters_res_low.spice",
                 "parameters_cap_low.spice", "corners/ff.spice",
                 "corners/ff/specialized_cells.spice",
                 "rescap/res_low__cap_low.spice",
                 "rescap/res_low__cap_low__lin.spice"):
        assert part in kit
    # lines that the rewrite does not own stay as they were
    assert ".param MC_PR_SWITCH=0" in lines
    assert len(lines) == len(HEADER.splitlines())


def test_header_of_own_corner_is_unchanged():
    assert corner_header(HEADER, CORNERS["ss_0C_1v71"]) == HEADER


@pytest.mark.parametrize("index", range(len(HEADER.splitlines())))
def test_header_missing_a_line_fails(index):
    lines = HEADER.splitlines()
    removed = lines[index]
    owned = ("* ", ".param MC_MM", "parameters_fet", "parameters_res",
             "parameters_cap", "corners/", "rescap/", ".option seed", ".temp",
             ".param vdd")
    del lines[index]
    text = "\n".join(lines) + "\n"
    if any(mark in removed for mark in owned):
        with pytest.raises(ParameterError):
            corner_header(text, CORNERS["tt_27C_1v80"])
    else:
        corner_header(text, CORNERS["tt_27C_1v80"])


def test_header_with_a_repeated_line_fails():
    text = HEADER + ".temp 0\n"
    with pytest.raises(ParameterError):
        corner_header(text, CORNERS["tt_27C_1v80"])


def test_header_of_unknown_corner_fails():
    corner = dict(CORNERS["tt_27C_1v80"], process="nokit")
    with pytest.raises(ParameterError):
        corner_header(HEADER, corner)
    corner = dict(CORNERS["tt_27C_1v80"], res="typical")
    with pytest.raises(ParameterError):
        corner_header(HEADER, corner)


def test_limits_list_three_corners():
    assert sorted(CORNERS) == ["ff_70C_1v89", "ss_0C_1v71", "tt_27C_1v80"]


# ---------------------------------------------------------------------------
# Worst case of the conversion time
# ---------------------------------------------------------------------------

def test_align_clocks_known_answer():
    # 2 pF x 0.34 V / (5 nA x 1 us) = 136 clocks
    assert align_clocks(2e-12, 0.34, 5e-9) == pytest.approx(136.0)


# Thirty samples a corner, alternating mean + d and mean - d: the sample
# deviation is d sqrt(30 / 29).
def spread(corner, mean, deviation, count=30):
    return [{"where": f"{corner}, mismatch seed {seed}", "corner": corner,
             "seed": seed, "reference_current": mean + (deviation if seed % 2 else -deviation),
             "pass_current": 100e-12, "pedestal_current": 95e-12}
            for seed in range(1, count + 1)]


def test_low_reference_known_answer():
    low = low_reference(spread("ss_0C_1v71", 5.25e-9, 0.02e-9), 0.98)
    sigma = 0.02e-9 * math.sqrt(30 / 29)
    assert low["reference_current"] == pytest.approx((5.25e-9 - 3 * sigma) * 0.98)
    assert low["mean"] == pytest.approx(5.25e-9)
    assert low["sigma"] == pytest.approx(sigma)
    assert low["samples"] == 30
    assert low["corner"] == "ss_0C_1v71"


def test_low_reference_scales_with_sigmas_and_ibias():
    records = spread("tt_27C_1v80", 5.3e-9, 0.05e-9)
    one = low_reference(records, 1.0, sigmas=1.0)["reference_current"]
    three = low_reference(records, 0.98)["reference_current"]
    sigma = 0.05e-9 * math.sqrt(30 / 29)
    assert one == pytest.approx(5.3e-9 - sigma)
    assert three == pytest.approx((5.3e-9 - 3 * sigma) * 0.98)


# A corner with the higher mean but the wider spread can be the worst.
@pytest.mark.parametrize("flip", [False, True])
def test_low_reference_takes_the_worst_corner_in_both_orders(flip):
    narrow = spread("ss_0C_1v71", 5.25e-9, 0.01e-9)
    wide = spread("ff_70C_1v89", 5.30e-9, 0.05e-9)
    records = wide + narrow if flip else narrow + wide
    low = low_reference(records, 0.98)
    assert low["corner"] == "ff_70C_1v89"
    assert "ff_70C_1v89" in low["where"]


def test_low_reference_needs_thirty_samples_a_corner():
    records = spread("ss_0C_1v71", 5.25e-9, 0.02e-9) + spread("tt_27C_1v80", 5.3e-9,
                                                              0.02e-9, count=29)
    with pytest.raises(ParameterError):
        low_reference(records, 0.98)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -5e-9, 0.0, "5n"])
def test_low_reference_refuses_a_garbled_sample(value):
    records = spread("ss_0C_1v71", 5.25e-9, 0.02e-9)
    records[4]["reference_current"] = value
    with pytest.raises(ParameterError):
        low_reference(records, 0.98)


@pytest.mark.parametrize("factor", [0.0, -0.98, 1.02])
def test_low_reference_refuses_a_bad_ibias_factor(factor):
    with pytest.raises(ParameterError):
        low_reference(spread("ss_0C_1v71", 5.25e-9, 0.02e-9), factor)


def test_low_reference_without_samples_fails():
    with pytest.raises(ParameterError):
        low_reference([], 0.98)


def currents(first, second):
    return [
        {"where": "tt_27C_1v80, nominal", "corner": "tt_27C_1v80", "seed": None,
         "reference_current": first[0],
         "pass_current": first[1], "pedestal_current": first[2]},
        {"where": "ff_70C_1v89, mismatch seed 3", "corner": "ff_70C_1v89", "seed": 3,
         "reference_current": second[0],
         "pass_current": second[1], "pedestal_current": second[2]},
    ] + spread("ss_0C_1v71", 5.25e-9, 0.02e-9) + spread("ff_70C_1v89", 5.4e-9, 0.02e-9,
                                                        count=29)


ALIGNS = [
    {"where": "tt_27C_1v80, nominal", "capacitance": 2.1e-12,
     "align_voltage": 0.33, "clocks": 137.0},
    {"where": "ss_0C_1v71, nominal", "capacitance": 2.36e-12,
     "align_voltage": 0.30, "clocks": 142.0},
]


@pytest.mark.parametrize("flip", [False, True])
def test_worst_case_in_both_orders(flip):
    low = (4.91e-9, 109e-12, 100e-12)
    high = (5.18e-9, 123e-12, 115e-12)
    records = currents(low, high)
    aligns = list(ALIGNS)
    if flip:
        records.reverse()
        aligns.reverse()
    worst, found = worst_case(sample_parameters(), records, aligns)
    # The nominal run's low Iref is no sample. ss has the lower mean - 3 sigma.
    sigma = 0.02e-9 * math.sqrt(30 / 29)
    assert worst["reference_current"] == pytest.approx((5.25e-9 - 3 * sigma) * 0.98)
    assert found["reference_current"][0].startswith("ss_0C_1v71, mean 5.2500 nA")
    assert worst["pedestal_current"] == 115e-12
    assert worst["we_leakage_current"] == pytest.approx(8e-12)
    assert found["pass_current"][0] == "ff_70C_1v89, mismatch seed 3"
    assert worst["capacitance"] == 2.36e-12
    assert worst["align_voltage"] == 0.30
    assert found["align_clocks"][0] == "ss_0C_1v71, nominal"
    # every other value is the corner's own
    assert worst["threshold_noise"] == sample_parameters()["threshold_noise"]


def test_worst_case_without_runs_fails():
    with pytest.raises(ParameterError):
        worst_case(sample_parameters(), [], ALIGNS)


def test_worst_case_with_too_few_samples_fails():
    with pytest.raises(ParameterError):
        worst_case(sample_parameters(), spread("ss_0C_1v71", 5.25e-9, 0.02e-9,
                                               count=10), ALIGNS)


# ---------------------------------------------------------------------------
# Fit check through the fold windows
# ---------------------------------------------------------------------------

def write_spectrum(path, frequency, spectrum):
    path.write_text("".join(f" {f:.10e}  {math.sqrt(s):.10e}\n"
                            for f, s in zip(frequency, spectrum)))


def test_fit_spectrum_accepts_shaped_noise(tmp_path):
    from model_parameters import fit_spectrum
    frequency = np.logspace(-1, 6, 141)
    write_spectrum(tmp_path / "noise.txt", frequency,
                   shaped_noise(frequency, 6e-28, [1.0], [4e-27]))
    fit = fit_spectrum(tmp_path / "noise.txt", "isns_noise", 256e-6, 388e-6)
    assert fit["white"] == pytest.approx(6e-28, rel=1e-4)
    assert fit["codes"]["fit"] == pytest.approx(fit["codes"]["spectrum"], rel=1e-3)


def test_fit_spectrum_refuses_a_peak_it_cannot_follow(tmp_path):
    from model_parameters import fit_spectrum
    frequency = np.logspace(-1, 6, 141)
    peak = 1e-25 * np.exp(-np.log(frequency / 40.0) ** 2 / 0.1)
    write_spectrum(tmp_path / "noise.txt", frequency,
                   shaped_noise(frequency, 6e-28, [], []) + peak)
    with pytest.raises(ParameterError):
        fit_spectrum(tmp_path / "noise.txt", "isns_noise", 256e-6, 388e-6)
