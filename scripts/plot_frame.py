#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_frame.py  short frame waveforms plot
# ---------------------------------------------------------------------------
"""Generates doc/frame_waves.png from the waveforms that make sim keeps.

    make sim
    python3 scripts/plot_frame.py build/sim/signal_wave.txt doc/frame_waves.png
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Order of the vectors that frame_bench.py writes.
NAMES = ("vint", "vth", "clk", "up", "dn", "rst", "comp")


def read_waves(path):
    """{name: (time, value)} from an ngspice wrdata file of NAMES."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(NAMES) or data.shape[0] < 100:
        raise ValueError(f"{path}: expected {2 * len(NAMES)} columns and 100 rows "
                         f"or more, got {data.shape}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1])
            for k, name in enumerate(NAMES)}


def main(path, output):
    waves = read_waves(path)

    # linearize pads the grid to the transient's stop time with zeros after
    # the run stops at done, so the plot ends where vth leaves its tap.
    valid = waves["vth"][1] > 0.1
    end = len(valid) if valid.all() else int(np.argmin(valid))
    if end < 100:
        raise ValueError(f"{path}: vth holds for only {end} points")
    waves = {name: (t[:end], v[:end]) for name, (t, v) in waves.items()}
    time = waves["vint"][0] * 1e6
    supply = waves["clk"][1].max()

    figure, (analog, digital) = plt.subplots(
        2, 1, figsize=(7.0, 5.0), sharex=True,
        gridspec_kw={"height_ratios": [3, 2]})

    # integrator output against threshold
    analog.plot(time, waves["vint"][1], label="vint", linewidth=0.8)
    analog.plot(time, waves["vth"][1], label="vth", linewidth=0.8)
    analog.set_ylabel("V")
    analog.legend(fontsize=8, loc="upper right")
    analog.grid(True, linewidth=0.3)

    # controls, stacked
    for offset, name in enumerate(("comp", "rst", "dn", "up")):
        level = waves[name][1] / supply
        digital.plot(time, level * 0.8 + 1.2 * offset, linewidth=0.8)
    digital.set_yticks([0.4 + 1.2 * k for k in range(4)])
    digital.set_yticklabels(["comp", "rst", "dn", "up"])
    digital.set_xlabel("time (us)")
    digital.grid(True, axis="x", linewidth=0.3)

    figure.suptitle("Short frame at 4 nA, tt_27C_1v80, whole circuit on "
                    "transistors (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "scripts/plot_frame.py"})


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_frame.py WAVE_FILE OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
