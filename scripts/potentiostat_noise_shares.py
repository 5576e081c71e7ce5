#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# potentiostat_noise_shares.py  per-device noise in the count at 2.5 nA
# ---------------------------------------------------------------------------
"""Command bench that splits the isns noise in the count by device.

It runs the circuit of bench/potentiostat_ac.sp at 2.5 nA and Ccell 100 nF,
writes ngspice's per-device noise, weights every contribution by the 64 up
windows as the excess row does, and prints each group's share in LSB^2.
Groups follow the schematic's device names, so run it with --schematic.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

WINDOW = 256e-6
PERIOD = 388e-6
LSB = 5e-9 * 1e-6

CONTROL = """.control
alter ccel c = 100n
alter isen dc = 2.5n
op
set filetype=binary
noise v(noise_i) vvpol lin 201 1 201 1
setplot noise1
write low.raw all
setplot const
noise v(noise_i) vvpol lin 1961 201 10k 1
setplot noise3
write high.raw all
.endc
.end
"""

# Share groups of the schematic's devices, first match wins
GROUPS = (
    ("pass_stack",     r"^xpot\.xmp\d+$"),
    ("ota_pair",       r"^xpot\.xm[12][a-p]$"),
    ("ota_mirror",     r"^xpot\.xm[34][ab]$"),
    ("ota_bias",       r"^xpot\.xm(b|t|5a|5b)$"),
    ("replica",        r"^xpot\.xmr\d+$"),
    ("replica_feed",   r"^xpot\.x(mbr|mbrc|mpd|mpdc|mpq|mpqc|rn\d|rpc|rpd\d|rpq\d)$"),
    ("buffer_pair",    r"^xpot\.xm[qv][a-h]$"),
    ("buffer_other",   r"^xpot\.xm(cq|cv|bt|w\d)$"),
    ("cascode",        r"^xpot\.xmc$"),
    ("regulator",      r"^xpot\.xma[wctyg]$"),
    ("gain_resistor",  r"^xpot\.xrg\d$"),
    ("reference",      r"^xref\."),
)


class BenchError(ValueError):
    pass


def read_raw(path):
    data = path.read_bytes()
    marker = b"Binary:\n"
    start = data.index(marker)
    header = data[:start].decode()
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$",
                       header.split("Variables:\n", 1)[1], re.MULTILINE)
    if len(names) != variables:
        raise BenchError(f"{path.name}: {len(names)} names for {variables} variables")
    values = numpy.frombuffer(data[start + len(marker):], dtype=numpy.float64,
                              count=points * variables)
    return names, values.reshape(points, variables)


def device_of(name):
    """Device and part of a per-device vector: total or flicker."""
    match = re.match(r"^onoise\.m\.(.*)\.msky130[^.]*(\.1overf)?$", name)
    if match:
        return match.group(1), "flicker" if match.group(2) else "total"
    match = re.match(r"^onoise_r\.(.*)\.(rbody|rhead)$", name)
    if match:
        return match.group(1), "total"
    return None, None


def shares(folder):
    groups = {}
    flicker = {}
    total = 0.0
    for raw in ("low.raw", "high.raw"):
        names, values = read_raw(folder / raw)
        frequency = values[:, names.index("frequency")]
        x = numpy.pi * frequency * WINDOW
        y = numpy.pi * frequency * PERIOD
        weight = (WINDOW * numpy.sin(x) / x * numpy.sin(64 * y) / numpy.sin(y)) ** 2
        span = frequency[-1] - frequency[0]

        def integral(column):
            return numpy.mean(values[:, column] ** 2 * weight) * span / LSB ** 2

        total += integral(names.index("onoise_spectrum"))
        for column, name in enumerate(names):
            device, part = device_of(name)
            if device is None:
                continue
            group = next((label for label, pattern in GROUPS
                          if re.match(pattern, device)), "other")
            parts = groups if part == "total" else flicker
            parts[group] = parts.get(group, 0.0) + integral(column)
    return total, groups, flicker


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    bench = (root / "bench" / "potentiostat_ac.sp").read_text()
    title, body = bench.split("\n", 1)
    circuit = body.split(".control", 1)[0]
    deck = folder / "noise_shares.sp"
    deck.write_text("\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                               f".include {os.environ['SIGNOFF_NETLIST']}", circuit, CONTROL]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, errors="replace")
    (folder / "noise_shares.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    total, groups, flicker = shares(folder)
    print(f"total_lsb2 = {total:.5f}")
    for label, _ in GROUPS + (("other", None),):
        print(f"{label}_lsb2 = {groups.get(label, 0.0):.5f}")
        print(f"{label}_flicker_lsb2 = {flicker.get(label, 0.0):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"noise share bench failed: {error}", file=sys.stderr)
        sys.exit(1)
