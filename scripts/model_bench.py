#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  full conversions on the model at one corner
# ---------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_math  # noqa: E402
from model_math import ModelError, OverRange  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ("model/shaped_noise.sv", "model/converter_model.sv",
           "model/conversion_bench.sv", "rtl/fold_sequencer.sv")

FOLDS = 64
FOLD_CLOCKS = 256
UP_CLOCKS = FOLDS * FOLD_CLOCKS
CONVERSIONS = 64
WORKERS = 4

INL_STEPS = 40
INL_TOP = 5e-9
NOISE_CURRENT = 2.5e-9
WORST_CURRENT = 5e-9
NOISE_SOURCES = ("isns", "reference", "shot", "threshold")


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def compile_bench(folder, folds, fold_clocks):
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / f"conversion_{folds}x{fold_clocks}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "conversion_bench",
               "-P", f"conversion_bench.FOLDS={folds}",
               "-P", f"conversion_bench.FOLD_CLOCKS={fold_clocks}",
               "-o", str(executable)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not executable.exists():
        raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
    return executable


def run_jobs(executable, folder, parameters, jobs, folds, workers=WORKERS):
    """Run (current, seed, noise) jobs in up to `workers` vvp processes.

    The jobs are split by count, so the result does not depend on timing.
    Returns the conversions in job order.
    """
    folder.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(workers, len(jobs)))
    size = -(-len(jobs) // workers)
    batches = [jobs[start:start + size] for start in range(0, len(jobs), size)]

    processes = []
    for index, batch in enumerate(batches):
        job_file = folder / f"jobs_{index}.txt"
        job_file.write_text("".join(f"{current!r} {seed} {noise}\n"
                                    for current, seed, noise in batch))
        command = ["vvp", "-n", str(executable), f"+jobs={job_file}"]
        if parameters is not None:
            command.append(f"+parameters={parameters}")
        log = open(folder / f"run_{index}.log", "w")
        processes.append((subprocess.Popen(command, stdout=log,
                                           stderr=subprocess.STDOUT), log))

    conversions = []
    try:
        for index, (process, log) in enumerate(processes):
            process.wait()
            log.close()
            text = (folder / f"run_{index}.log").read_text(errors="replace")
            if process.returncode != 0 or "FATAL" in text:
                raise ModelError(f"vvp failed in {folder} run {index}: "
                                 + " ".join(text.splitlines()[-3:]))
            conversions += model_math.read_conversions(text, len(batches[index]), folds)
    finally:
        for process, log in processes:
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    return conversions


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Tables for the datasheet's plots (scripts/plot_model.py)
def write_table(path, names, rows):
    with open(path, "w") as table:
        table.write(",".join(names) + "\n")
        for row in rows:
            table.write(",".join(f"{value!r}" for value in row) + "\n")


# 41 points from 0 to 5 nA, noise off
def linearity(executable, folder, parameters):
    currents = [INL_TOP * step / INL_STEPS for step in range(INL_STEPS + 1)]
    conversions = run_jobs(executable, folder / "inl", parameters,
                           [(current, 1, "off") for current in currents], FOLDS)
    counts = model_math.counts_in_range(conversions)
    codes = [count - counts[0] for count in counts]
    write_table(folder / "inl.csv", ("current_a", "count", "code"),
                zip(currents, counts, codes))
    return {"inl_lsb": model_math.endpoint_inl(currents, codes),
            "zero_count": counts[0]}


def code_noise(executable, folder, parameters):
    jobs = [(NOISE_CURRENT, seed, "all") for seed in range(1, CONVERSIONS + 1)]
    conversions = run_jobs(executable, folder / "noise_all", parameters, jobs, FOLDS)
    counts = model_math.counts_in_range(conversions)
    write_table(folder / "codes_2p5na.csv", ("seed", "count"),
                zip(range(1, CONVERSIONS + 1), counts))
    return model_math.rms_deviation(counts), sum(counts) / len(counts)


# One source at a time, or none, with the 64 inputs spread evenly over one
# LSB. A lone source much smaller than an LSB would otherwise leave every
# count the same, so each figure holds that source and the quantisation.
def source_noise(executable, folder, parameters, reference_current, noise):
    step = reference_current / UP_CLOCKS / CONVERSIONS
    currents = [NOISE_CURRENT + k * step for k in range(CONVERSIONS)]
    jobs = [(current, seed, noise) for seed, current in enumerate(currents, 1)]
    conversions = run_jobs(executable, folder / f"noise_{noise}", parameters, jobs, FOLDS)
    counts = model_math.counts_in_range(conversions)
    errors = [count - UP_CLOCKS * current / reference_current
              for count, current in zip(counts, currents)]
    return model_math.rms_deviation(errors)


# 5 nA and zero on the worst-case parameters, noise off. The lowest Iref
# gives both the longest conversion and the largest code.
def conversion_time(executable, folder, worst):
    conversion, zero = run_jobs(executable, folder / "worst", worst,
                                [(WORST_CURRENT, 1, "off"), (0.0, 1, "off")], FOLDS)
    figures = {"count_5na_worst": conversion["count"]}
    try:
        figures["code_5na_max"] = model_math.code(conversion["count"], zero["count"])
    except OverRange:
        print("A conversion on the worst-case parameters ended over range "
              "(count 65535), so no code at 5 nA is given.")
    try:
        figures["conversion_ms"] = model_math.conversion_ms(conversion["count"],
                                                            conversion["clocks"])
    except OverRange:
        print("The 5 nA conversion on the worst-case parameters ended over range "
              "(count 65535), so no conversion time is given.")
        return figures
    figures["reference_margin_pct"] = model_math.reference_margin_pct(
        conversion["clocks"], UP_CLOCKS)
    return figures


def model_figures(folder, parameters, worst):
    """Every printed figure from a parameter file and its worst-case file."""
    executable = compile_bench(folder, FOLDS, FOLD_CLOCKS)
    reference_current = model_math.read_parameter(parameters, "reference_current")
    figures = {"iref_na": reference_current * 1e9}

    try:
        figures.update(linearity(executable, folder, parameters))
    except OverRange as error:
        print(f"No INL is given: {error}.")

    try:
        figures["code_noise_lsb"], mean = code_noise(executable, folder, parameters)
        figures["mean_count_2p5na"] = mean
        if "zero_count" in figures:
            figures["mean_code_2p5na"] = mean - figures["zero_count"]
        figures["ideal_code_2p5na"] = UP_CLOCKS * NOISE_CURRENT / reference_current
        for noise in NOISE_SOURCES:
            figures[f"code_noise_{noise}_lsb"] = source_noise(
                executable, folder, parameters, reference_current, noise)
        figures["code_noise_quantisation_lsb"] = source_noise(
            executable, folder, parameters, reference_current, "off")
    except OverRange as error:
        print(f"No code noise is given: {error}.")

    figures.update(conversion_time(executable, folder, worst))
    return figures


PRINTED = (("inl_lsb", "{:.4f}"), ("code_noise_lsb", "{:.4f}"),
           ("conversion_ms", "{:.4f}"), ("zero_count", "{}"),
           ("mean_count_2p5na", "{:.4f}"), ("mean_code_2p5na", "{:.4f}"),
           ("ideal_code_2p5na", "{:.4f}"), ("count_5na_worst", "{}"),
           ("code_5na_max", "{}"),
           ("reference_margin_pct", "{:.3f}"), ("iref_na", "{:.5f}"),
           ("code_noise_isns_lsb", "{:.4f}"), ("code_noise_reference_lsb", "{:.4f}"),
           ("code_noise_shot_lsb", "{:.4f}"), ("code_noise_threshold_lsb", "{:.4f}"),
           ("code_noise_quantisation_lsb", "{:.4f}"))


def print_figures(figures):
    for name, form in PRINTED:
        if name in figures:
            print(f"{name} = {form.format(figures[name])}")


def main():
    import model_parameters

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    for name in ("parameters", "worst_parameters"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    parameters = model_parameters.write_parameters(folder / "parameters", header,
                                                   netlist, corner)
    worst = model_parameters.worst_conversion_parameters(folder / "worst_parameters",
                                                         header, netlist, parameters)
    print_figures(model_figures(folder / "model", parameters, worst))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failure must fail the bench
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
