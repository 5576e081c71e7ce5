# ---------------------------------------------------------------------------
# test_model_icarus.py  converter model in Icarus
# ---------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model_math import ModelError, OverRange, conversion_ms, spectrum_integral  # noqa: E402

SLOW = CASES / "model_ss_0C_1v71.par"


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    folder = tmp_path_factory.mktemp("full")
    return folder, model_bench.compile_bench(folder, 64, 256)


def run(full, name, jobs, parameters=None):
    folder, executable = full
    return model_bench.run_jobs(executable, folder / name, parameters, jobs, 64,
                                workers=1)


# nominal model
def test_nominal_counts_known_answer(full):
    # 2^14 (Is + 100 pA) / 5 nA: 327.68, 8519.68 and 16711.68
    conversions = run(full, "nominal", [(0.0, 1, "off"), (2.5e-9, 1, "off"),
                                        (5e-9, 1, "off")])
    assert [c["count"] for c in conversions] == [328, 8520, 16712]
    # reset, an align of 136 clocks (0.34 V on 2 pF at 5 nA), up and down
    assert 33230 <= conversions[2]["clocks"] <= 33250


def test_slow_corner_counts_known_answer(full):
    # 2^14 x 2.60544 nA / 4.9725 nA is 8584.5, and 64 folds of 0.112 fC
    # add 1.44 LSB
    conversions = run(full, "slow", [(2.5e-9, 1, "off")], SLOW)
    assert conversions[0]["count"] == pytest.approx(8586, abs=1)


# The share at the fall of up comes back at the next rise, so a large share
# of either sign leaves the count alone.
@pytest.mark.parametrize("share", ["20.0e-15", "-20.0e-15"])
def test_down_edge_share_keeps_the_fold_charge(full, tmp_path, share):
    text = SLOW.read_text()
    for index in (1, 2, 3):
        start = text.index(f"down_edge_charge_{index} ")
        end = text.index("\n", start)
        text = text[:start] + f"down_edge_charge_{index} = {share}" + text[end:]
    shared = tmp_path / "shared.par"
    shared.write_text(text)
    conversions = run(full, f"shared{share}", [(2.5e-9, 1, "off")], shared)
    assert conversions[0]["count"] == pytest.approx(8586, abs=1)


# noise
def test_seeds_are_fixed_and_differ(full):
    jobs = [(2.5e-9, 1, "all"), (2.5e-9, 2, "all"), (2.5e-9, 1, "all"),
            (2.5e-9, 3, "all")]
    counts = [c["count"] for c in run(full, "seeds", jobs, SLOW)]
    assert counts[0] == counts[2]
    assert len(set(counts)) > 1


# over-range
def test_low_reference_ends_over_range_and_gives_no_time(full, tmp_path):
    low = tmp_path / "low.par"
    low.write_text(SLOW.read_text().replace("4.9725e-9", "4.6e-9"))
    conversion = run(full, "over", [(5e-9, 1, "off")], low)[0]
    assert conversion["count"] == 65535
    with pytest.raises(OverRange):
        conversion_ms(conversion["count"], conversion["clocks"])


# parameter file checks
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("capacitance ", "# capacitance "), "capacitance is missing"),
    (lambda text: text + "\nextra_current = 1e-12\n", "unknown parameter extra_current"),
    (lambda text: text.replace("2.23e-12", "2.23p"), "is not a number"),
    (lambda text: text.replace("2.23e-12", "nan"), "is not a number"),
    (lambda text: text.replace("2.23e-12", "1e999"), "is not finite"),
    (lambda text: text.replace("down_edge_charge_2", "# down_edge_charge_2"),
     "down_edge_charge_2 is missing"),
    (lambda text: text.replace("fold_charge_current_3   = 5.1e-9",
                               "fold_charge_current_3   = 1e-9"), "not ascending"),
])
def test_bad_parameter_file_stops_the_model(full, tmp_path, edit, message):
    bad = tmp_path / "bad.par"
    bad.write_text(edit(SLOW.read_text()))
    with pytest.raises(ModelError, match=message):
        run(full, "bad", [(0.0, 1, "off")], bad)


# noise sequence of the model itself
def test_model_sequence_variance_matches_the_spectrum(tmp_path):
    executable = tmp_path / "noise.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(executable),
                    str(ROOT / "model" / "shaped_noise.sv"),
                    str(CASES / "model_noise_check.sv")], check=True)
    for white, pole, level in ((8e-28, 0.0, 0.0), (0.0, 1e3, 1e-26)):
        result = subprocess.run(["vvp", "-n", str(executable), f"+white={white}",
                                 f"+pole={pole}", f"+level={level}",
                                 "+samples=400000", "+seed=3"],
                                capture_output=True, text=True, check=True)
        variance = float(result.stdout.split("variance")[1].split()[0])
        sections = [(pole, level)] if pole > 0 else []
        assert variance == pytest.approx(spectrum_integral(white, sections), rel=0.1)
