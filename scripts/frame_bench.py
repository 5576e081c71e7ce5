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
import re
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


# Waveforms for the datasheet's frame plot, written only when FRAME_WAVES
# names a folder (make sim sets it).
WAVES = ("v(xdut.vint) v(xdut.vth) v(clk) v(up) v(dn) v(rst) v(comp)")


# Iref is read from a 0 V source spliced between the reference and the core
# in a copy of the top, because a drawn reference has no device names to probe.
REFERENCE_INSTANCE = "xreference ibias iref "
REFERENCE_PROBE = """
meas tran iref_avg avg i(v.xdut.vprobe_iref) from=$&t_align to=$&t_done
let iref_na = 1e9 * abs(iref_avg)
echo "iref_na = $&iref_na"
"""


def probed_top(root):
    top = (root / "analog" / "sokfoldslope.sp").read_text()
    if top.count(REFERENCE_INSTANCE) != 1:
        raise FrameError("sokfoldslope.sp must instantiate the reference exactly once "
                         f"as '{REFERENCE_INSTANCE}...'")
    return top.replace(REFERENCE_INSTANCE,
                       "vprobe_iref iref_probe iref 0\nxreference ibias iref_probe ")


def build_deck(root, header, netlist, sensor_current, waves=None):
    body = (root / "bench" / "frame_circuit.cir").read_text()
    body = body.replace("$ROOT", str(root))
    if body.count(".endc") != 1:
        raise FrameError("frame_circuit.cir must hold exactly one .endc")
    ending = REFERENCE_PROBE
    if waves:
        ending += f"linearize\nwrdata {waves} {WAVES}\n"
    body = body.replace(".endc", ending + ".endc")
    return "\n".join([
        f"* sokfoldslope short frame at {sensor_current:g} A",
        f".include {header}",
        f".include {netlist}",
        f".param sensor_current={sensor_current!r}",
        probed_top(root),
        body,
        ".save i(v.xdut.vprobe_iref)",
        ".end",
        "",
    ])


def progress(message):
    """Append a line to the file named by FRAME_PROGRESS, if any.

    signoff prints a bench's output only when it ends, so make sim follows
    this file to show which frame runs and when each ends.
    """
    path = os.environ.get("FRAME_PROGRESS")
    if path:
        with open(path, "a") as log:
            log.write(time.strftime("%H:%M:%S ") + message + "\n")


def start_frame(root, folder, header, netlist, sensor_current):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    waves = os.environ.get("FRAME_WAVES")
    if waves:
        waves = str(pathlib.Path(waves) / f"{folder.name}_wave.txt")
    deck = folder / "frame.sp"
    deck.write_text(build_deck(root, header, netlist, sensor_current, waves))
    with open(folder / "frame.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)


def check_sequencer_images(root):
    """d_cosim runs on with no ports when its image is missing, so stop first."""
    body = (root / "bench" / "frame_circuit.cir").read_text()
    for image in re.findall(r'sim_args=\["([^"]+)"\]', body):
        path = pathlib.Path(image.replace("$ROOT", str(root)))
        if not path.is_file():
            raise FrameError(f"no sequencer image {path}: run make rtl first")


def run_frames(root, folder, header, netlist, currents):
    """Run one frame a current at the same time and return their figures.

    A run that fails ends the others, so that a broken frame does not hold
    the bench for the length of a good one.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    processes = {}
    started = time.monotonic()
    for name, current in currents.items():
        processes[name] = start_frame(root, folder / name, header, netlist, current)
        progress(f"{name} frame at {corner}, {current * 1e9:g} nA: started")
    figures = {}
    try:
        while len(figures) < len(processes):
            for name, process in processes.items():
                if name in figures or process.poll() is None:
                    continue
                text = (folder / name / "frame.log").read_text(errors="replace")
                check_log(text, process.returncode, folder / name)
                figures[name] = read_figures(text, RUN_FIGURES)
                minutes = (time.monotonic() - started) / 60
                progress(f"{name} frame at {corner}: ended after {minutes:.1f} min, "
                         f"count {figures[name]['count']:g}")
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

    check_sequencer_images(root)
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
