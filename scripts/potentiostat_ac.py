#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# potentiostat_ac.py  potentiostat loop and noise bench on any netlist
# ---------------------------------------------------------------------------
"""Command bench that runs bench/potentiostat_ac.sp on the netlist of the run.

The deck takes the pass stack's channel noise from ngspice's per-device
contributions, whose names follow the device names. An extracted netlist
numbers its devices, so the pass devices are found here as the lvt NMOS
devices of the potentiostat gated by out, and their sum replaces the
placeholder PASS_CHANNEL in the deck.
"""

import os
import pathlib
import re
import subprocess
import sys

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

PASS_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
PASS_GATE = "out"
STACK_LENGTH = 16
INSTANCE = "xpot"

FAILURES = ("Transient op started", "gmin stepping failed",
            "source stepping failed", "no convergence")


class BenchError(ValueError):
    pass


def subcircuit(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside and keyword.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        elif inside and not keyword.startswith("*"):
            lines.append(line.strip())
    raise BenchError(f"no subcircuit {name} in the netlist")


def pass_devices(netlist):
    names = []
    for line in subcircuit(netlist, "potentiostat"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[2].lower() == PASS_GATE \
                and words[5].lower() == PASS_MODEL:
            names.append(words[0].lower())
    if len(names) != STACK_LENGTH:
        raise BenchError(f"{len(names)} devices of the potentiostat are gated by "
                         f"{PASS_GATE}, not {STACK_LENGTH}")
    return names


def channel_sum(names):
    return " + ".join(f"onoise.m.{INSTANCE}.{name}.m{PASS_MODEL}.id^2" for name in names)


def build_deck(root, header, netlist):
    deck = (root / "bench" / "potentiostat_ac.sp").read_text()
    if deck.count("PASS_CHANNEL") != 2:
        raise BenchError("potentiostat_ac.sp must hold PASS_CHANNEL twice")
    title, body = deck.split("\n", 1)
    body = body.replace("PASS_CHANNEL", channel_sum(pass_devices(pathlib.Path(netlist).read_text())))
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "potentiostat_ac.sp"
    deck.write_text(build_deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, errors="replace")
    log = result.stdout + result.stderr
    (folder / "potentiostat_ac.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if line.startswith("Error") or any(marker in line for marker in FAILURES):
            raise BenchError(f"ngspice: {line.strip()}")
    for line in log.splitlines():
        if re.match(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$", line):
            print(line.strip())
        elif line.startswith("note:"):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"potentiostat_ac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
