#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# frame_bench.py  short frame from two operating points
# ---------------------------------------------------------------------------
"""Command bench of the whole converter on transistors.

d_cosim runs one Icarus instance in an ngspice process and does not survive
reset, so the zero-current frame and the frame at the sensor current run as
two ngspice processes on the same header and netlist. Each starts from its
own operating point, so no current step has to settle inside the frame.

In a sign-off run the two processes run one after the other, because the
sign-off command starts one run a core and a frame pair at once would put
two processes on it. FRAME_AT_ONCE=2 runs them at the same time, which suits
a frame alone on an idle machine (make sim).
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
# The copy also gets the wire estimates of the schematic top.
REFERENCE_INSTANCE = "xreference ibias iref "
TOP_END = ".ends sokfoldslope"
REFERENCE_PROBE = """
meas tran iref_avg avg i(v.xdut.vprobe_iref) from=$&t_align to=$&t_done
let iref_na = 1e9 * abs(iref_avg)
echo "iref_na = $&iref_na"
"""

# The extracted macro is flat, so Iref is the drain current of the kit PMOS
# devices that drive iref, which are the reference's output and nothing else.
MACRO_PROBE = """
let iref_out = {current}
meas tran iref_avg avg iref_out from=$&t_align to=$&t_done
let iref_na = 1e9 * abs(iref_avg)
echo "iref_na = $&iref_na"
"""


def probed_top(root):
    top = (root / "analog" / "sokfoldslope.sp").read_text()
    if top.count(REFERENCE_INSTANCE) != 1:
        raise FrameError("sokfoldslope.sp must instantiate the reference exactly once "
                         f"as '{REFERENCE_INSTANCE}...'")
    if top.count(TOP_END) != 1:
        raise FrameError(f"sokfoldslope.sp must end its subcircuit once with '{TOP_END}'")
    estimates = (root / "bench" / "wire_estimates.cir").read_text()
    top = top.replace(TOP_END, estimates + TOP_END)
    return top.replace(REFERENCE_INSTANCE,
                       "vprobe_iref iref_probe iref 0\nxreference ibias iref_probe ")


def reference_outputs(netlist):
    """Drain current vectors, signed into iref, of the PMOS devices on iref.

    Reads the flat sokfoldslope subcircuit of an extracted netlist. A device
    whose drain is on iref gives -id, one whose source is on iref gives +id.
    """
    inside = False
    terms = []
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "sokfoldslope"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) >= 6:
            name, drain, _, source, _, model = words[:6]
            if not model.startswith("sky130_fd_pr__pfet") or "iref" not in (drain, source):
                continue
            vector = f"@m.xdut.{name.lower()}.m{model}[id]"
            terms.append(("-" if drain == "iref" else "+") + vector)
    if not terms:
        raise FrameError("the macro netlist has no PMOS device on iref")
    return terms


def build_deck(root, header, netlist, sensor_current, waves=None, macro=None):
    """Deck of one frame. macro is the text of a flat extracted macro netlist,
    or None for the schematic top over the blocks in the netlist."""
    body = (root / "bench" / "frame_circuit.cir").read_text()
    body = body.replace("$ROOT", str(root))
    if body.count(".endc") != 1:
        raise FrameError("frame_circuit.cir must hold exactly one .endc")
    if macro is None:
        top = probed_top(root)
        ending = REFERENCE_PROBE
        saved = ".save i(v.xdut.vprobe_iref)"
    else:
        terms = reference_outputs(macro)
        top = ""
        ending = MACRO_PROBE.format(current=" ".join(terms))
        saved = "\n".join(f".save {term[1:]}" for term in terms)
    if waves:
        ending += f"linearize\nwrdata {waves} {WAVES}\n"
    body = body.replace(".endc", ending + ".endc")
    return "\n".join([
        f"* sokfoldslope short frame at {sensor_current:g} A",
        f".include {header}",
        f".include {netlist}",
        f".param sensor_current={sensor_current!r}",
        top,
        body,
        saved,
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


def start_frame(root, folder, header, netlist, sensor_current, macro=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    waves = os.environ.get("FRAME_WAVES")
    if waves:
        waves = str(pathlib.Path(waves) / f"{folder.name}_wave.txt")
    deck = folder / "frame.sp"
    deck.write_text(build_deck(root, header, netlist, sensor_current, waves, macro))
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


def run_frames(root, folder, header, netlist, currents, macro=None, at_once=None):
    """Run one frame a current, at_once of them at a time, in the order of
    currents, and return their figures.

    A run that fails ends the others, so that a broken frame does not hold
    the bench for the length of a good one.
    """
    if at_once is None:
        at_once = len(currents)
    if at_once < 1:
        raise FrameError(f"at least one frame must run at a time, not {at_once}")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    waiting = list(currents.items())
    processes = {}
    started = time.monotonic()
    figures = {}
    try:
        while len(figures) < len(currents):
            while waiting and len(processes) - len(figures) < at_once:
                name, current = waiting.pop(0)
                processes[name] = start_frame(root, folder / name, header, netlist,
                                              current, macro)
                progress(f"{name} frame at {corner}, {current * 1e9:g} nA: started")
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


def frames_at_once():
    """Frames to run at the same time: FRAME_AT_ONCE, or one."""
    text = os.environ.get("FRAME_AT_ONCE", "1")
    try:
        return int(text)
    except ValueError:
        raise FrameError(f"FRAME_AT_ONCE must be a whole number, not '{text}'") from None


def main():
    root = pathlib.Path.cwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    sensor_current = float(os.environ["SIGNOFF_ISENS"])

    # --macro: the netlist holds the extracted macro in place of the blocks.
    macro = None
    if sys.argv[1:] == ["--macro"]:
        macro = pathlib.Path(netlist).read_text()
    elif sys.argv[1:]:
        raise FrameError(f"unknown arguments {' '.join(sys.argv[1:])}")

    check_sequencer_images(root)
    runs = run_frames(root, folder, header, netlist,
                      {"zero": 0.0, "signal": sensor_current}, macro, frames_at_once())
    figures = combine_runs(runs["zero"], runs["signal"], sensor_current)
    for name, form in PRINTED:
        print(f"{name} = {form.format(figures[name])}")


if __name__ == "__main__":
    try:
        main()
    except (FrameError, KeyError, OSError) as error:
        print(f"frame bench failed: {error}", file=sys.stderr)
        sys.exit(1)
