#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_model.py  model transfer curve, INL and code histogram plots
# ---------------------------------------------------------------------------
"""Generates doc/model_transfer.png and doc/model_histogram.png from the
tables that a model bench run writes.

    signoff sim signoff/sokfoldslope.toml model --corner ss_0C_1v71
    python3 scripts/plot_model.py RUN_FOLDER/model doc
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TITLE = "model, ss_0C_1v71 parameters from block runs"


def read_table(path, names, rows):
    data = np.genfromtxt(path, delimiter=",", names=True)
    if tuple(data.dtype.names) != names or data.size != rows \
            or not np.all(np.isfinite(data.view((float, len(names))))):
        raise ValueError(f"{path}: expected {rows} rows of {names}")
    return data


def transfer(folder, output):
    table = read_table(folder / "inl.csv", ("current_a", "count", "code"), 41)
    current = table["current_a"] * 1e9
    code = table["code"]
    line = code[0] + (code[-1] - code[0]) * (current - current[0]) / (current[-1] - current[0])

    figure, (curve, error) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    curve.plot(current, code, "o", markersize=3, label="code N - N0")
    curve.plot(current, line, linewidth=0.8, label="end-point line")
    curve.set_ylabel("code (LSB)")
    curve.legend(fontsize=8)
    curve.grid(True, linewidth=0.3)
    error.plot(current, code - line, "o-", markersize=3, linewidth=0.8)
    error.axhline(0, color="grey", linewidth=0.6)
    error.set_ylabel("INL (LSB)")
    error.set_xlabel("sensor current (nA)")
    error.grid(True, linewidth=0.3)
    figure.suptitle(f"Full conversions, noise off, {TITLE}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "scripts/plot_model.py"})


def histogram(folder, output):
    table = read_table(folder / "codes_2p5na.csv", ("seed", "count"), 64)
    counts = table["count"]
    mean, deviation = counts.mean(), counts.std(ddof=1)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    edges = np.arange(counts.min() - 0.5, counts.max() + 1.5)
    axis.hist(counts, bins=edges, edgecolor="black", linewidth=0.5)
    axis.set_xlabel("count at 2.5 nA")
    axis.set_ylabel("conversions")
    axis.set_title(f"64 conversions with noise, {TITLE}\n"
                   f"mean {mean:.2f}, rms {deviation:.3f} LSB", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "scripts/plot_model.py"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model.py MODEL_RUN_FOLDER OUTPUT_FOLDER")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    transfer(folder, output / "model_transfer.png")
    histogram(folder, output / "model_histogram.png")
