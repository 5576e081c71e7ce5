#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frame_bench.py  short frame from two operating points
# ---------------------------------------------------------------------------
"""Command bench of the whole converter on transistors.

d_cosim runs one Icarus instance in an ngspice process and does not survive
reset, so the zero-current frame and the frame at the sensor current run as
two ngspice processes on the same header and netlist. Each starts from its
own operating point, so no current step has to settle inside the frame.
The two processes run at the same time.
"""

import os
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from frame_math import FrameError, check_log, combine_runs, read_figures  # noqa: E402

# Same settings as the sign-off tool's own runs.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

RUN_FIGURES = ("count", "up_clocks", "iref_na", "supply_ua", "we_drift_mv",
               "residue_mv")

PRINTED = (("count_zero", "{}"), ("count_signal", "{}"), ("ideal_lsb", "{:.4f}"),
           ("error_lsb", "{:.4f}"), ("gain_error_pct", "{:.4f}"),
           ("iref_na", "{:.5f}"), ("supply_ua", "{:.3f}"),
           ("we_drift_mv", "{:.4f}"))


def build_deck(root, header, netlist, sensor_current):
    body = (root / "bench" / "frame_circuit.cir").read_text()
    body = body.replace("$ROOT", str(root))
    return "\n".join([
        f"* sokfoldslope short frame at {sensor_current:g} A",
        f".include {header}",
        f".include {netlist}",
        f".param sensor_current={sensor_current!r}",
        f".include {root / 'analog' / 'sokfoldslope.sp'}",
        body,
        ".end",
        "",
    ])


def start_frame(root, folder, header, netlist, sensor_current):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "frame.sp"
    deck.write_text(build_deck(root, header, netlist, sensor_current))
    with open(folder / "frame.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)


def run_frames(root, folder, header, netlist, currents):
    """Run one frame a current at the same time and return their figures.

    A run that fails ends the others, so that a broken frame does not hold
    the bench for the length of a good one.
    """
    processes = {name: start_frame(root, folder / name, header, netlist, current)
                 for name, current in currents.items()}
    figures = {}
    try:
        while len(figures) < len(processes):
            for name, process in processes.items():
                if name in figures or process.poll() is None:
                    continue
                text = (folder / name / "frame.log").read_text(errors="replace")
                check_log(text, process.returncode, folder / name)
                figures[name] = read_figures(text, RUN_FIGURES)
            time.sleep(0.5)
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return figures


def main():
    root = pathlib.Path.cwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    sensor_current = float(os.environ["SIGNOFF_ISENS"])

    runs = run_frames(root, folder, header, netlist,
                      {"zero": 0.0, "signal": sensor_current})
    figures = combine_runs(runs["zero"], runs["signal"], sensor_current)
    for name, form in PRINTED:
        print(f"{name} = {form.format(figures[name])}")


if __name__ == "__main__":
    try:
        main()
    except (FrameError, KeyError, OSError) as error:
        print(f"frame bench failed: {error}", file=sys.stderr)
        sys.exit(1)
