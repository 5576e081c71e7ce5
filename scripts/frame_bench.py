#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frame_bench.py  short frame from two operating points
# ---------------------------------------------------------------------------
"""Command bench of the whole converter on transistors.

d_cosim runs one Icarus instance in an ngspice process and does not survive
reset, so the zero-current frame and the frame at the sensor current run as
two ngspice processes on the same header and netlist. Each starts from its
own operating point, so no current step has to settle inside the frame.
"""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from frame_math import FrameError, check_count, frame_figures, read_figures  # noqa: E402

# Same settings as the sign-off tool's own runs.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RUN_FIGURES = ("count", "up_clocks", "iref_na", "supply_ua", "we_drift_mv",
               "residue_mv")

# A transient that started from a failed operating point prints these.
OPERATING_POINT_FAILURES = ("Transient op started", "gmin stepping failed",
                            "source stepping failed", "no convergence")


def build_deck(root, header, netlist, sensor_current):
    body = (root / "bench" / "frame_circuit.cir").read_text()
    body = body.replace("$ROOT", str(root))
    return "\n".join([
        f"* sokfoldslope short frame at {sensor_current:g} A",
        f".include {header}",
        f".include {netlist}",
        f".param sensor_current={sensor_current!r}",
        f".include {root / 'analog' / 'core.sp'}",
        f".include {root / 'analog' / 'sokfoldslope.sp'}",
        body,
        ".end",
        "",
    ])


def run_frame(root, folder, header, netlist, sensor_current):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "frame.sp"
    deck.write_text(build_deck(root, header, netlist, sensor_current))
    with open(folder / "frame.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "frame.log").read_text(errors="replace")
    if result.returncode != 0:
        raise FrameError(f"ngspice exited with {result.returncode} in {folder}")
    for marker in OPERATING_POINT_FAILURES:
        if marker in text:
            raise FrameError(f"operating point failed in {folder}: {marker}")
    for line in text.splitlines():
        if "meas" in line and "failed" in line:
            raise FrameError(f"a measure failed in {folder}: {line.strip()}")
    return read_figures(text, RUN_FIGURES)


def main():
    root = pathlib.Path.cwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    sensor_current = float(os.environ["SIGNOFF_ISENS"])

    zero = run_frame(root, folder / "zero", header, netlist, 0.0)
    signal = run_frame(root, folder / "signal", header, netlist, sensor_current)

    up_clocks = round(signal["up_clocks"])
    for run in (zero, signal):
        if abs(run["up_clocks"] - up_clocks) > 0.05:
            raise FrameError(f"up-time of {run['up_clocks']} clocks is not "
                             f"{up_clocks} whole clocks")
    figures = frame_figures(signal["count"], zero["count"], sensor_current,
                            signal["iref_na"] * 1e-9, up_clocks)

    print(f"count_zero = {check_count(zero['count'])}")
    print(f"count_signal = {check_count(signal['count'])}")
    print(f"ideal_lsb = {figures['ideal']:.4f}")
    print(f"error_lsb = {figures['error_lsb']:.4f}")
    print(f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"iref_na = {signal['iref_na']:.5f}")
    print(f"supply_ua = {max(zero['supply_ua'], signal['supply_ua']):.3f}")
    print(f"we_drift_mv = {max(abs(zero['we_drift_mv']), abs(signal['we_drift_mv'])):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FrameError, KeyError, OSError) as error:
        print(f"frame bench failed: {error}", file=sys.stderr)
        sys.exit(1)
