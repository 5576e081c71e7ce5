# ---------------------------------------------------------------------------
# frame_math.py  short-frame counts to converter figures
# ---------------------------------------------------------------------------
"""Figures of a short frame from its two conversions.

The zero-current frame gives N0, the frame at the sensor current gives N.
With Is the sensor current, Iref the reference current measured in the same
run and K the number of up-clocks in the frame:

    code       = N - N0
    ideal      = K * Is / Iref
    error      = code - ideal                          (LSB)
    gain error = 100 * (code / (K * Is / Iref_nominal) - 1)   (%)
"""

import re

# Iref of the drawn reference at tt_27C_1v80 with nominal devices. It sits
# 5 % above 5 nA, the guard band at the top of the range.
REFERENCE_NOMINAL = 5.33e-9
COUNT_MAX = 65535

# A transient that started from a failed operating point prints these.
OPERATING_POINT_FAILURES = ("Transient op started", "gmin stepping failed",
                            "source stepping failed", "no convergence")

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FrameError(ValueError):
    """A frame log that cannot give a figure."""


def read_figures(text, names):
    """Return {name: float} for every name printed as 'name = number'.

    A name that is missing, printed twice or not a finite number raises
    FrameError, so that a broken run can never pass as a figure.
    """
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FrameError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FrameError(f"{name} is not a number: {value!r}") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise FrameError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FrameError("missing " + ", ".join(missing))
    return found


def check_count(count):
    """A count must be a whole number from 0 to 65,534 (65,535 is over-range)."""
    if count != int(count) or not 0 <= count <= COUNT_MAX:
        raise FrameError(f"count {count} is not a 16-bit whole number")
    if count == COUNT_MAX:
        raise FrameError("the conversion ended over range")
    return int(count)


def frame_figures(count_signal, count_zero, sensor_current, reference_current,
                  up_clocks):
    """Error, ideal and gain error of one short frame."""
    count_signal = check_count(count_signal)
    count_zero = check_count(count_zero)
    if reference_current <= 0:
        raise FrameError(f"reference current {reference_current} is not positive")
    if sensor_current <= 0:
        raise FrameError(f"sensor current {sensor_current} is not positive")

    code = count_signal - count_zero
    ideal = up_clocks * sensor_current / reference_current
    nominal = up_clocks * sensor_current / REFERENCE_NOMINAL
    return {
        "code": code,
        "ideal": ideal,
        "error_lsb": code - ideal,
        "gain_error_pct": 100.0 * (code / nominal - 1.0),
    }


def check_log(text, returncode, where):
    """Raise FrameError unless an ngspice frame run ended cleanly."""
    if returncode != 0:
        reasons = [line.strip() for line in text.splitlines()
                   if line.startswith("frame error")]
        reason = f": {reasons[-1]}" if reasons else ""
        raise FrameError(f"ngspice exited with {returncode} in {where}{reason}")
    for marker in OPERATING_POINT_FAILURES:
        if marker in text:
            raise FrameError(f"operating point failed in {where}: {marker}")
    for line in text.splitlines():
        if "meas" in line and "failed" in line:
            raise FrameError(f"a measure failed in {where}: {line.strip()}")


def combine_runs(zero, signal, sensor_current):
    """Printed figures of a short frame from its zero and signal runs.

    Both runs must have the same whole number of up-clocks. Supply current
    and WE drift are the worse of the two runs.
    """
    up_clocks = round(signal["up_clocks"])
    for run in (zero, signal):
        if abs(run["up_clocks"] - up_clocks) > 0.05:
            raise FrameError(f"up-time of {run['up_clocks']} clocks is not "
                             f"{up_clocks} whole clocks")
    figures = frame_figures(signal["count"], zero["count"], sensor_current,
                            signal["iref_na"] * 1e-9, up_clocks)
    return {
        "count_zero": check_count(zero["count"]),
        "count_signal": check_count(signal["count"]),
        "ideal_lsb": figures["ideal"],
        "error_lsb": figures["error_lsb"],
        "gain_error_pct": figures["gain_error_pct"],
        "iref_na": signal["iref_na"],
        "supply_ua": max(zero["supply_ua"], signal["supply_ua"]),
        "we_drift_mv": max(abs(zero["we_drift_mv"]), abs(signal["we_drift_mv"])),
    }
