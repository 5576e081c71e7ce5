#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_potentiostat.py  potentiostat loop gain and isns noise plot
# ---------------------------------------------------------------------------
"""Generates doc/potentiostat_loop.png from a potentiostat_ac run.

    signoff sim signoff/sokfoldslope.toml potentiostat_ac --corner tt_27C_1v80
    python3 scripts/plot_potentiostat.py RUN_FOLDER doc/potentiostat_loop.png
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CASES = (("5p", "0", "pad only, Iped only"),
         ("1n", "5n", "1 nF, 5 nA"),
         ("1u", "5n", "1 uF, 5 nA"))

SHOT = 2 * 1.602176634e-19


def read_columns(path, columns):
    """Columns of an ngspice wrdata file; a short or empty file fails."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns and 10 rows or more, "
                         f"got {data.shape}")
    return data


def main(folder, output):
    folder = pathlib.Path(folder)
    figure, (gain_axis, phase_axis, noise_axis) = plt.subplots(
        3, 1, figsize=(6.4, 7.2), sharex=False,
        gridspec_kw={"height_ratios": [2, 1, 2]})

    # loop gain
    for cap, current, label in CASES:
        data = read_columns(folder / f"loop_gain_{cap}_{current}.txt", 4)
        frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
        gain_axis.semilogx(frequency, 20 * np.log10(magnitude), label=label)
        phase_axis.semilogx(frequency, phase)
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_xlim(1e-5, 1e8)
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, which="both", linewidth=0.3)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlim(1e-5, 1e8)
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(True, which="both", linewidth=0.3)

    # isns noise at 2.5 nA
    data = read_columns(folder / "isns_noise_2n5.txt", 2)
    noise_axis.loglog(data[:, 0], data[:, 1] * 1e15, label="isns, .noise estimate")
    shot = np.sqrt(SHOT * 2.6e-9) * 1e15
    noise_axis.axhline(shot, color="grey", linestyle="--",
                       label="2q(Is + Iped), 2.6 nA")
    noise_axis.set_ylim(10, 100)
    noise_axis.set_xlabel("frequency (Hz)")
    noise_axis.set_ylabel("current noise (fA/rtHz)")
    noise_axis.legend(fontsize=8)
    noise_axis.grid(True, which="both", linewidth=0.3)

    figure.suptitle("Potentiostat at tt_27C_1v80, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90,
                   metadata={"Software": "scripts/plot_potentiostat.py"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_potentiostat.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
