#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_frame_bench.py  short frame, model against transistors
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_math  # noqa: E402
from frame_bench import run_frames  # noqa: E402
from frame_math import check_count  # noqa: E402
from model_bench import compile_bench, run_jobs  # noqa: E402

FOLDS = 2
FOLD_CLOCKS = 64
UP_CLOCKS = FOLDS * FOLD_CLOCKS
CURRENTS = {"zero": 0.0, "1na": 1e-9, "4na": 4e-9}
SIGNALS = ("1na", "4na")


def model_counts(folder, parameters):
    executable = compile_bench(folder, FOLDS, FOLD_CLOCKS)
    jobs = [(current, 1, "off") for current in CURRENTS.values()]
    conversions = run_jobs(executable, folder / "frames", parameters, jobs, FOLDS,
                           workers=1)
    counts = model_math.counts_in_range(conversions)
    residues = [conversion["residue"] * 1e3 for conversion in conversions]
    return dict(zip(CURRENTS, counts)), dict(zip(CURRENTS, residues))


def transistor_counts(folder, header, netlist):
    """The three frames run at once. This bench is one run, which the sign-off
    starts after most others, so three processes shorten the end of the run
    where frame pairs at once at every corner would crowd its start."""
    folder.mkdir(parents=True, exist_ok=True)
    runs = run_frames(pathlib.Path.cwd(), folder, header, netlist, CURRENTS,
                      at_once=len(CURRENTS))
    counts = {name: check_count(run["count"]) for name, run in runs.items()}
    residues = {name: run["residue_mv"] for name, run in runs.items()}
    return counts, residues, runs["4na"]["iref_na"] * 1e-9


def frame_figures(model, transistor, model_reference, transistor_reference,
                  model_residues, transistor_residues):
    """Codes of both sides after their own zero frames, and their agreement.

    The residues (vint - vth at the end of each frame, mV) show where the
    two sides part when the codes differ.
    """
    figures = {}
    model_codes = {name: model[name] - model["zero"] for name in SIGNALS}
    transistor_codes = {name: transistor[name] - transistor["zero"] for name in SIGNALS}
    for name in CURRENTS:
        figures[f"count_{name}_model"] = model[name]
        figures[f"count_{name}_transistor"] = transistor[name]
    for name in SIGNALS:
        figures[f"code_{name}_model"] = model_codes[name]
        figures[f"code_{name}_transistor"] = transistor_codes[name]
        figures[f"ideal_{name}_model"] = UP_CLOCKS * CURRENTS[name] / model_reference
        figures[f"ideal_{name}_transistor"] = (UP_CLOCKS * CURRENTS[name]
                                               / transistor_reference)
    for name in CURRENTS:
        figures[f"residue_{name}_model_mv"] = model_residues[name]
        figures[f"residue_{name}_transistor_mv"] = transistor_residues[name]
    figures["agreement_lsb"] = model_math.agreement_lsb(model_codes, transistor_codes)
    figures["iref_na_model"] = model_reference * 1e9
    figures["iref_na_transistor"] = transistor_reference * 1e9
    return figures


def print_figures(figures):
    for name, value in figures.items():
        text = f"{value}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")


def main():
    import model_parameters

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # Parameters first, so that no more than the three frames run in ngspice.
    (folder / "parameters").mkdir(parents=True, exist_ok=True)
    parameters = model_parameters.write_parameters(folder / "parameters", header,
                                                   netlist, corner)
    model, model_residues = model_counts(folder / "model", parameters)
    reference = model_math.read_parameter(parameters, "reference_current")
    transistor, transistor_residues, transistor_reference = transistor_counts(
        folder / "frames", header, netlist)
    print_figures(frame_figures(model, transistor, reference, transistor_reference,
                                model_residues, transistor_residues))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure must fail the bench
        print(f"model_frame bench failed: {type(error).__name__}: {error}",
              file=sys.stderr)
        sys.exit(1)
