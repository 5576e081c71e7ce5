# ---------------------------------------------------------------------------
# logic_reports.py  figures from logic simulations and flow reports
# ---------------------------------------------------------------------------

import math
import re

# Beyond this a slack is OpenSTA's infinity, so nothing was timed.
UNCONSTRAINED_NS = 1.0e6

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DRC_HEADER = re.compile(r"^violation type:\s*\S")
DRC_SOURCES = re.compile(r"^\s+srcs:")
DRC_BOX = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------------------
# name = value lines
# ---------------------------------------------------------------------------

def read_figure(text, name):
    """The one value printed as 'name = value' in text, as a float."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise ReportError(f"{name} is not in the report")
    if len(values) > 1:
        raise ReportError(f"{name} is printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{name} = {values[0]} is not finite")
    return value


def read_count(text, name):
    value = read_figure(text, name)
    if value != int(value) or value < 0:
        raise ReportError(f"{name} = {value} is not a count")
    return int(value)


def check_simulation(text, returncode, end_marker):
    """A simulation counts only if it exited cleanly and printed its last line."""
    if returncode != 0:
        raise ReportError(f"the simulation exited with status {returncode}")
    if end_marker not in text:
        raise ReportError(f"the simulation did not reach '{end_marker}'")


# ---------------------------------------------------------------------------
# Detailed-route DRC and antennas
# ---------------------------------------------------------------------------

def count_drc_violations(text):
    """Violations in a detailed router DRC report, each a header, sources and a box."""
    count = 0
    expected = "header"
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if expected == "header" and DRC_HEADER.match(line):
            count += 1
            expected = "sources"
        elif expected == "sources" and DRC_SOURCES.match(line):
            expected = "box"
        elif expected in ("sources", "box") and DRC_BOX.match(line):
            expected = "header"
        else:
            raise ReportError(f"DRC report line {number} is not understood: {line.strip()}")
    if expected != "header":
        raise ReportError("the DRC report ends inside a violation")
    return count


def count_antenna_violations(log):
    """Net and pin violations from the last check_antennas summary in a log."""
    found = {}
    for match in ANTENNA_LINE.finditer(log):
        found[match.group(3)] = int(match.group(2))
    if set(found) != {"net", "pin"}:
        raise ReportError("the antenna summary is not in the log")
    return found["net"] + found["pin"]


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def check_setup_clean(text):
    """Nothing printed by check_setup: no unconstrained endpoint, loop or clock gap."""
    lines = text.splitlines()
    if "check_setup start" not in lines or "check_setup end" not in lines:
        raise ReportError("check_setup did not run")
    first = lines.index("check_setup start")
    last = lines.index("check_setup end")
    if last < first:
        raise ReportError("check_setup did not run")
    found = [line.strip() for line in lines[first + 1:last] if line.strip()]
    if found:
        raise ReportError(f"check_setup: {found[0]}")


def read_slack(text, name):
    value = read_figure(text, name)
    if abs(value) >= UNCONSTRAINED_NS:
        raise ReportError(f"{name} = {value:g} ns: no path was timed")
    return value


def worst_slack(setup, hold):
    return min(setup, hold)
