#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_parameters.py  model parameters from block simulations
# ---------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from frame_math import FrameError, check_log, read_figures  # noqa: E402
from model_parameter_math import (ParameterError, align_clocks,  # noqa: E402
                                  corner_header, decade_poles, edge_step,
                                  fit_shaped_noise, format_parameters,
                                  highest, low_reference, parse_parameters,
                                  ramp_at, read_spectrum, read_waveform,
                                  shaped_noise, window_code_noise)

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sokfoldslope.limits.toml"

# Same settings as the sign-off tool's own runs.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

WORKERS = 2
MISMATCH_SAMPLES = 30
FOLD_POINTS = 3
LEAKAGE_LEVELS = 3

# The conversion-time case takes Iref at its mean - 3 sigma over mismatch,
# times the low end of the ibias tolerance that the datasheet states.
REFERENCE_SIGMAS = 3.0
IBIAS_LOW = 0.98

# Noise fits: one pole a decade over the band that the count weighs. The
# isns fit starts at 1 Hz because the spectrum peaks near the loop crossover
# (about 0.5 Hz), which no sum of one-pole sections can follow.
FITS = {
    "isns_noise":      (1.0, 1e4),
    "reference_noise": (0.1, 1e4),
}

# The fit must give the spectrum's code noise through the fold windows,
# 1 Hz to 10 kHz, within this fraction.
FIT_AGREEMENT = 0.05

# Switch edges of the charge and align decks, at the middle of the 5 ns
# control edges. dn rises as reset is released. The ramps are fitted from
# 1 us after an edge, so that the integrator has settled.
RELEASE_EDGE = 5.0025e-6
RELEASE_RAMP = (6.0e-6, 9.5e-6)
DOWN_EDGE = 400.0025e-6
DOWN_EDGE_BEFORE = (390.0e-6, 399.5e-6)
DOWN_EDGE_AFTER = (401.0e-6, 405.5e-6)

# ---------------------------------------------------------------------------
# Decks and their printed figures
# ---------------------------------------------------------------------------

DECKS = {
    "dc":        ("model_dc.cir", ("reference_current", "pass_current",
                                   "pedestal_current", "sensor_leakage",
                                   "vcm", "vth")),
    "charge":    ("model_charge.cir", ("capacitance",)
                  + tuple(f"fold_pass_{k}" for k in range(FOLD_POINTS))
                  + tuple(f"fold_charge_{k}" for k in range(FOLD_POINTS))),
    "leakage":   ("model_leakage.cir",
                  tuple(f"leakage_{k}" for k in range(1, LEAKAGE_LEVELS + 1))),
    "threshold": ("model_threshold.cir", ("threshold_noise",)),
    "spectra":   ("model_spectra.cir", ("isns_noise_current", "loop_crossover",
                                        "isns_noise_points",
                                        "reference_noise_points")),
    "align":     ("model_align.cir", ("capacitance",)),
}


def build_deck(header, netlist, body):
    return "\n".join([
        f"* sokfoldslope model parameters, {body}",
        f".include {header}",
        f".include {netlist}",
        (ROOT / "bench" / body).read_text(),
        ".end",
        "",
    ])


def start_run(folder, header, netlist, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(build_deck(header, netlist, body))
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def run_decks(jobs, netlist):
    """Run jobs two at a time and return {job: figures}.

    jobs maps a job name to (folder, header, deck). A run that fails ends
    the others, so that a broken deck does not hold the bench.
    """
    waiting = list(jobs.items())
    running = {}
    figures = {}
    try:
        while waiting or running:
            while waiting and len(running) < WORKERS:
                name, (folder, header, deck) = waiting.pop(0)
                running[name] = (folder, deck,
                                 start_run(folder, header, netlist,
                                           DECKS[deck][0]))
            for name, (folder, deck, process) in list(running.items()):
                if process.poll() is None:
                    continue
                del running[name]
                text = (folder / "run.log").read_text(errors="replace")
                try:
                    check_log(text, process.returncode, folder)
                    figures[name] = read_figures(text, DECKS[deck][1])
                except FrameError as error:
                    reasons = [line.strip() for line in text.splitlines()
                               if "error" in line.lower()]
                    detail = f" ({reasons[-1]})" if reasons else ""
                    raise ParameterError(f"{name}: {error}{detail}") from None
            time.sleep(0.2)
    finally:
        for _, _, process in running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return figures


# ---------------------------------------------------------------------------
# Parameters at one corner
# ---------------------------------------------------------------------------

def fit_spectrum(path, name, window, period):
    """Fit of one current-noise spectrum, checked through the fold windows.

    The spectrum is interpolated on a 0.05 Hz grid, fine enough for the
    40 Hz lobes of the window train. The fit is flat above its band, so the
    code noise from 1 Hz to 1 MHz is given for the fit and the spectrum.
    """
    low, high = FITS[name]
    poles = decade_poles(low, high)
    frequency, spectrum = read_spectrum(path.read_text())
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    white, levels, error = fit_shaped_noise(frequency[band], spectrum[band],
                                            poles)

    def measured(grid):
        return np.exp(np.interp(np.log(grid), np.log(frequency),
                                np.log(spectrum)))

    codes = {}
    for label, top, points in (("", 1e4, 199981), ("wide_", frequency[-1],
                                                     4000001)):
        grid = np.linspace(1.0, top, points)
        codes[f"{label}fit"] = window_code_noise(
            grid, shaped_noise(grid, white, poles, levels), 5e-9, window, period)
        codes[f"{label}spectrum"] = window_code_noise(
            grid, measured(grid), 5e-9, window, period)
    if abs(codes["fit"] / codes["spectrum"] - 1) > FIT_AGREEMENT:
        raise ParameterError(f"{name} fit gives {codes['fit']:.4f} LSB against "
                             f"{codes['spectrum']:.4f} LSB of its spectrum")
    return {"white": white, "poles": poles, "levels": levels,
            "error": error, "codes": codes}


def release_level(path):
    """vint - vth at the release of reset, dn on, from a deck's waveform."""
    time, value = read_waveform(path.read_text())
    return ramp_at(time, value, RELEASE_RAMP, RELEASE_EDGE)


def down_edge_step(path):
    """Step of vint - vth as up falls and dn rises, from a deck's waveform."""
    time, value = read_waveform(path.read_text())
    return edge_step(time, value, DOWN_EDGE, DOWN_EDGE_BEFORE, DOWN_EDGE_AFTER)


def measure_corner(folder, header, netlist):
    """Run every parameter deck at the header's corner; return figures."""
    jobs = {name: (folder / name, header, name)
            for name in ("charge", "leakage", "threshold", "spectra", "dc")}
    return run_decks(jobs, netlist)


def corner_parameters(folder, figures, corner_name):
    dc = figures["dc"]
    charge = figures["charge"]
    leakage = figures["leakage"]
    spectra = figures["spectra"]

    # The 5 nA run gives the align level, like the capacitance.
    capacitance = charge["capacitance"]
    align_voltage = release_level(folder / "charge" / f"edges_{FOLD_POINTS - 1}")
    points = sorted((charge[f"fold_pass_{k}"], charge[f"fold_charge_{k}"],
                     capacitance * down_edge_step(folder / "charge" / f"edges_{k}"))
                    for k in range(FOLD_POINTS))
    # up and down windows of a fold at 2.5 nA
    period = 388e-6
    up = 256e-6
    down = up * spectra["isns_noise_current"] / dc["reference_current"]
    fits = {
        "isns_noise": fit_spectrum(folder / "spectra" / "isns_noise.txt",
                                   "isns_noise", up, period),
        "reference_noise": fit_spectrum(folder / "spectra" / "reference_noise.txt",
                                        "reference_noise", down, period),
    }

    parameters = {
        "corner": corner_name,
        "reference_current": dc["reference_current"],
        "pedestal_current": dc["pedestal_current"],
        "we_leakage_current": dc["pass_current"] - dc["pedestal_current"],
        "capacitance": capacitance,
        "align_voltage": align_voltage,
        "leakage_current": sum(leakage.values()) / len(leakage),
        "threshold_noise": figures["threshold"]["threshold_noise"],
        "fold_charge_points": FOLD_POINTS,
    }
    for index, (current, charge_value, edge_value) in enumerate(points, 1):
        parameters[f"fold_charge_current_{index}"] = current
        parameters[f"fold_charge_{index}"] = charge_value
        parameters[f"down_edge_charge_{index}"] = edge_value
    parameters["loop_crossover"] = spectra["loop_crossover"]
    parameters["isns_noise_current"] = spectra["isns_noise_current"]
    for prefix, fit in fits.items():
        parameters[f"{prefix}_white"] = fit["white"]
        parameters[f"{prefix}_poles"] = len(fit["poles"])
        for index, (pole, level) in enumerate(zip(fit["poles"], fit["levels"]), 1):
            parameters[f"{prefix}_pole_{index}"] = pole
            parameters[f"{prefix}_level_{index}"] = level

    charges = [value for _, value, _ in points]
    edges = [value for _, _, value in points]
    summary = {
        "iref_na": dc["reference_current"] * 1e9,
        "ipass0_pa": dc["pass_current"] * 1e12,
        "iped_pa": dc["pedestal_current"] * 1e12,
        "vcm_v": dc["vcm"],
        "vth_v": dc["vth"],
        "threshold_mv": figures["threshold"]["threshold_noise"] * 1e3,
        "residual_fc": max(abs(value) for value in charges) * 1e15,
        "spread_fc": (max(charges) - min(charges)) * 1e15,
        "down_edge_fc": sum(edges) / len(edges) * 1e15,
        "down_edge_spread_fc": (max(edges) - min(edges)) * 1e15,
        "capacitance_pf": capacitance * 1e12,
        "align_mv": align_voltage * 1e3,
        "leakage_fa": parameters["leakage_current"] * 1e15,
        "loop_crossover_hz": spectra["loop_crossover"],
    }
    for prefix, fit in fits.items():
        short = prefix.split("_")[0]
        summary[f"{short}_fit_error_pct"] = 100 * fit["error"]
        for label, value in fit["codes"].items():
            summary[f"{short}_code_noise_{label}_lsb"] = value
    return parameters, summary


SOURCES = (
    "Block runs of the transistor netlist at this corner, in the folder",
    "beside this file: reference_current, pedestal_current and",
    "we_leakage_current from the dc run (zero sensor current, pedestal read",
    "across 1 ohm), capacitance, align_voltage and the fold charge from the",
    "charge run (extracted core, potentiostat and reference, Ccell 100 nF;",
    "align_voltage is vint minus vth as reset is released and dn rises, and",
    "down_edge_charge the step of vint minus vth as up falls and dn rises,",
    "both from the ramps on either side extrapolated to the edge),",
    "leakage_current from the leakage run (mean of three vint levels),",
    "threshold_noise from the threshold run (.noise estimate, 30 Hz to 1 MHz),",
    "and the noise spectra and loop_crossover from the spectra run at 2.5 nA.",
    "The isns fit covers 1 Hz to 10 kHz, the reference fit 0.1 Hz to 10 kHz,",
    "and both are flat above 10 kHz.",
)


def write_parameters(folder, header, netlist, corner_name):
    """Parameter file of the header's corner; returns its path."""
    folder = pathlib.Path(folder)
    path, _ = _write_corner(folder, header, netlist, corner_name)
    return path


def _write_corner(folder, header, netlist, corner_name):
    folder.mkdir(parents=True, exist_ok=True)
    figures = measure_corner(folder / "runs", header, netlist)
    parameters, summary = corner_parameters(folder / "runs", figures,
                                            corner_name)
    comments = [f"{corner_name}: generated by scripts/model_parameters.py",
                ""] + list(SOURCES)
    path = folder / f"{corner_name}.parameters"
    path.write_text(format_parameters(parameters, comments))
    parse_parameters(path.read_text())
    return path, summary


# ---------------------------------------------------------------------------
# Worst case of the conversion time
# ---------------------------------------------------------------------------

def read_corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    corners = table.get("corner", [])
    if len(corners) != 3:
        raise ParameterError(f"{limits} lists {len(corners)} corners, not 3")
    return corners


def _worst_runs(folder, header_text, netlist, corners):
    jobs = {}
    places = {}
    for corner in corners:
        name = corner["name"]
        corner_folder = folder / name
        corner_folder.mkdir(parents=True, exist_ok=True)
        nominal = corner_folder / "header.spice"
        nominal.write_text(corner_header(header_text, corner))
        jobs[f"{name}_align"] = (corner_folder / "align", nominal, "align")
        jobs[f"{name}_dc"] = (corner_folder / "dc", nominal, "dc")
        places[f"{name}_dc"] = (name, None)
        for seed in range(1, MISMATCH_SAMPLES + 1):
            sample = corner_folder / f"sample_{seed}"
            sample.mkdir(parents=True, exist_ok=True)
            sample_header = sample / "header.spice"
            sample_header.write_text(corner_header(header_text, corner, seed))
            jobs[f"{name}_sample_{seed}"] = (sample / "dc", sample_header, "dc")
            places[f"{name}_sample_{seed}"] = (name, seed)
    figures = run_decks(jobs, netlist)

    currents = []
    for job, (corner_name, seed) in places.items():
        dc = figures[job]
        sample = "nominal" if seed is None else f"mismatch seed {seed}"
        currents.append({"where": f"{corner_name}, {sample}",
                         "corner": corner_name, "seed": seed,
                         "reference_current": dc["reference_current"],
                         "pass_current": dc["pass_current"],
                         "pedestal_current": dc["pedestal_current"]})
    aligns = []
    for corner in corners:
        name = corner["name"]
        align = figures[f"{name}_align"]
        level = release_level(folder / name / "align" / "edges")
        iref = figures[f"{name}_dc"]["reference_current"]
        aligns.append({"where": f"{name}, nominal",
                       "capacitance": align["capacitance"],
                       "align_voltage": level,
                       "clocks": align_clocks(align["capacitance"], level, iref)})
    return currents, aligns


def worst_case(parameters, currents, aligns):
    """Conversion-time case from a corner's parameters and the sweep."""
    reference = low_reference([record for record in currents
                               if record["seed"] is not None],
                              IBIAS_LOW, REFERENCE_SIGMAS, MISMATCH_SAMPLES)
    passing = highest(currents, "pass_current")
    align = highest(aligns, "clocks")

    worst = dict(parameters)
    worst["reference_current"] = reference["reference_current"]
    worst["pedestal_current"] = passing["pedestal_current"]
    worst["we_leakage_current"] = (passing["pass_current"]
                                   - passing["pedestal_current"])
    worst["capacitance"] = align["capacitance"]
    worst["align_voltage"] = align["align_voltage"]
    found = {
        "reference_current": (reference["where"],
                              reference["reference_current"]),
        "pass_current": (passing["where"], passing["pass_current"]),
        "align_clocks": (align["where"], align["clocks"]),
    }
    return worst, found


def worst_conversion_parameters(folder, header, netlist, corner_path):
    """Parameter file of the conversion-time case; returns its path.

    It starts from the corner's own file, as write_parameters wrote it. Then
    reference_current is Iref's mean - 3 sigma over the mismatch samples of
    the corner where that is lowest, times the low end of ibias,
    pedestal_current and we_leakage_current are those of the largest pass
    current at zero sensor current, over the three corners and a mismatch
    run at each, and
    capacitance and align_voltage are the pair with the longest align phase
    over the corners.
    """
    path, found = _worst(pathlib.Path(folder), header, netlist,
                         pathlib.Path(corner_path))
    for name, (where, value) in found.items():
        print(f"worst {name}: {value:.6g} at {where}")
    return path


def _worst(folder, header, netlist, corner_path):
    parameters = parse_parameters(corner_path.read_text())
    corner_name = parameters["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    header_text = pathlib.Path(header).read_text()
    currents, aligns = _worst_runs(folder / "worst", header_text, netlist,
                                   read_corners())
    worst, found = worst_case(parameters, currents, aligns)
    comments = [
        f"{corner_name}: conversion-time case, generated by "
        "scripts/model_parameters.py",
        "",
        f"Every other value is that of {corner_path.name}. The sweep covers the",
        f"three corners at nominal devices and {MISMATCH_SAMPLES} mismatch "
        "samples a corner,",
        f"seeds 1 to {MISMATCH_SAMPLES}, of the potentiostat and reference "
        "at zero sensor current.",
        "",
        f"reference_current: Iref at {found['reference_current'][0]}, "
        f"{found['reference_current'][1]:.6g} A",
        f"pedestal_current, we_leakage_current: largest pass current, "
        f"{found['pass_current'][1]:.6g} A at {found['pass_current'][0]}",
        f"capacitance, align_voltage: longest align phase, "
        f"{found['align_clocks'][1]:.1f} clocks at {found['align_clocks'][0]}",
    ]
    path = folder / f"{corner_name}_worst_conversion.parameters"
    path.write_text(format_parameters(worst, comments))
    parse_parameters(path.read_text())
    return path, found


# ---------------------------------------------------------------------------
# Command bench
# ---------------------------------------------------------------------------

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner_name = os.environ["SIGNOFF_CORNER"]

    corner_path, summary = _write_corner(folder, header, netlist, corner_name)
    path, found = _worst(folder, header, netlist, corner_path)
    print(f"parameters in {path.parent}")
    for name, (where, value) in found.items():
        print(f"worst {name}: {value:.6g} at {where}")
    for name, value in summary.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    print(f"worst_iref_na = {found['reference_current'][1] * 1e9:.6g}")
    print(f"worst_ipass0_pa = {found['pass_current'][1] * 1e12:.6g}")
    print(f"worst_align_clocks = {found['align_clocks'][1]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, KeyError, OSError) as error:
        print(f"model parameters failed: {error}", file=sys.stderr)
        sys.exit(1)
