# ---------------------------------------------------------------------------
# model_math.py  model conversions to converter figures
# ---------------------------------------------------------------------------
"""Arithmetic of the model benches.

Counts come from conversion_bench, one line a conversion. A conversion that
reaches 34,000 clocks ends with count 65,535, and no time is ever taken from
it. Noise sections follow the same discrete-time formulas as shaped_noise.sv.
"""

import math
import re

import numpy as np

COUNT_OVER_RANGE = 65535
OVER_RANGE_CLOCKS = 34000
RESET_CLOCKS = 8
CLOCK_PERIOD = 1e-6

_CONVERSION = re.compile(
    r"^conversion (\d+) count (\d+) clocks (\d+) folds (\d+) current (\S+)"
    r" residue (\S+)$")
_JOBS = re.compile(r"^jobs (\d+)$")


class ModelError(ValueError):
    """Model output that cannot give a figure."""


class OverRange(ModelError):
    """A conversion that ended at the 34,000-clock limit."""


# ---------------------------------------------------------------------------
# Icarus output
# ---------------------------------------------------------------------------

def read_conversions(text, jobs, folds):
    """Return one dict a conversion, in job order.

    Every job must print exactly one well-formed line and the run must end
    with its job total. A conversion that ran to the end must have seen every
    fold; an over-range one stops early and keeps its count of 65,535.
    """
    conversions = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("conversion"):
            match = _CONVERSION.match(line)
            if not match:
                raise ModelError(f"garbled conversion line: {line!r}")
            job, count, clocks, seen, current, residue = match.groups()
            job = int(job)
            if job in conversions:
                raise ModelError(f"conversion {job} is printed twice")
            try:
                current = float(current)
                residue = float(residue)
            except ValueError:
                raise ModelError(f"garbled current or residue in {line!r}") from None
            if not (math.isfinite(current) and math.isfinite(residue)):
                raise ModelError(f"current or residue is not finite in {line!r}")
            conversions[job] = {"count": int(count), "clocks": int(clocks),
                                "folds": int(seen), "current": current,
                                "residue": residue}
        elif line.startswith("jobs"):
            match = _JOBS.match(line)
            if not match:
                raise ModelError(f"garbled job total: {line!r}")
            total = int(match.group(1))
    if total is None:
        raise ModelError("the run did not end with its job total")
    if total != jobs or sorted(conversions) != list(range(jobs)):
        raise ModelError(f"{len(conversions)} conversions of {jobs} jobs "
                         f"(the run reported {total})")
    result = [conversions[job] for job in range(jobs)]
    for job, conversion in enumerate(result):
        if conversion["count"] > COUNT_OVER_RANGE:
            raise ModelError(f"conversion {job} has count {conversion['count']}")
        if conversion["count"] != COUNT_OVER_RANGE and conversion["folds"] != folds:
            raise ModelError(f"conversion {job} saw {conversion['folds']} folds, "
                             f"not {folds}")
    return result


def counts_in_range(conversions):
    """Counts of conversions that must all have ended in range."""
    counts = []
    for job, conversion in enumerate(conversions):
        if conversion["count"] == COUNT_OVER_RANGE:
            raise OverRange(f"conversion {job} at {conversion['current']:g} A "
                            f"ended over range")
        counts.append(conversion["count"])
    return counts


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def endpoint_inl(currents, codes):
    """Largest |code - line through the two end points|, in LSB.

    currents must be ascending, with at least three points.
    """
    currents = np.asarray(currents, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if currents.shape != codes.shape or currents.size < 3:
        raise ModelError("INL needs three or more current and code pairs")
    if np.any(np.diff(currents) <= 0):
        raise ModelError("INL currents are not ascending")
    slope = (codes[-1] - codes[0]) / (currents[-1] - currents[0])
    line = codes[0] + slope * (currents - currents[0])
    return float(np.max(np.abs(codes - line)))


def rms_deviation(values):
    """Sample standard deviation (n - 1), at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ModelError("an rms needs two or more values")
    return float(np.std(values, ddof=1))


def conversion_ms(count, clocks, clock_period=CLOCK_PERIOD):
    """Start-to-done time of one conversion in ms; over-range has none."""
    if count == COUNT_OVER_RANGE:
        raise OverRange("the conversion ended over range with count 65535")
    if clocks <= 0 or clocks >= OVER_RANGE_CLOCKS:
        raise ModelError(f"{clocks} clocks is not a conversion inside the limit")
    return clocks * clock_period * 1e3


def code(count, zero_count):
    """Code N - N0 of a conversion; over-range on either side has none."""
    if COUNT_OVER_RANGE in (count, zero_count):
        raise OverRange("a conversion ended over range with count 65535")
    if zero_count > count:
        raise ModelError(f"zero-current count {zero_count} exceeds the count {count}")
    return count - zero_count


def reference_margin_pct(clocks, up_clocks, limit=OVER_RANGE_CLOCKS):
    """How far Iref may fall, in %, before this conversion reaches the limit.

    Align and down time scale as 1 / Iref, and everything but the reset and
    up clocks is counted as scaling, which errs on the short side.
    """
    fixed = RESET_CLOCKS + up_clocks
    scaled = clocks - fixed
    if scaled <= 0 or limit <= fixed:
        raise ModelError(f"{clocks} clocks with {up_clocks} up-clocks has no down time")
    return 100.0 * (1.0 - scaled / (limit - fixed))


def agreement_lsb(model_codes, transistor_codes):
    """Largest |model - transistor| over the same currents, in LSB."""
    if not model_codes or set(model_codes) != set(transistor_codes):
        raise ModelError(f"model currents {sorted(model_codes)} and transistor "
                         f"currents {sorted(transistor_codes)} differ")
    return max(abs(model_codes[key] - transistor_codes[key]) for key in model_codes)


# ---------------------------------------------------------------------------
# Noise sections
# ---------------------------------------------------------------------------

def section_coefficients(pole, level, period=CLOCK_PERIOD):
    """Coefficient a and stationary deviation of one section's held sequence.

    a = exp(-2 pi pole T) and sigma^2 = level (1 - a) / (2 T (1 + a)), so
    that the sequence's low-frequency density is level.
    """
    if pole <= 0 or level < 0:
        raise ModelError(f"noise section {pole} Hz, {level} A^2/Hz is out of range")
    a = math.exp(-2.0 * math.pi * pole * period)
    return a, math.sqrt(level * (1.0 - a) / (2.0 * period * (1.0 + a)))


def white_deviation(white, period=CLOCK_PERIOD):
    """Deviation of a held white sample, the white density up to 1 / (2 T)."""
    if white < 0:
        raise ModelError(f"white density {white} is negative")
    return math.sqrt(white / (2.0 * period))


def shaped_sequence(white, sections, samples, seed, period=CLOCK_PERIOD):
    """A held noise sequence like shaped_noise.sv's, from NumPy draws."""
    generator = np.random.default_rng(seed)
    sequence = white_deviation(white, period) * generator.standard_normal(samples)
    for pole, level in sections:
        a, deviation = section_coefficients(pole, level, period)
        drive = deviation * math.sqrt(1.0 - a * a) * generator.standard_normal(samples)
        state = deviation * generator.standard_normal()
        for n in range(samples):
            sequence[n] += state
            state = a * state + drive[n]
    return sequence


def spectrum_integral(white, sections, period=CLOCK_PERIOD):
    """Integral of S(f) from 0 to 1 / (2 T), the variance a sequence must have."""
    nyquist = 0.5 / period
    total = white * nyquist
    for pole, level in sections:
        total += level * pole * math.atan(nyquist / pole)
    return total


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def read_parameter(path, name):
    """One numeric value of a model parameter file; missing or garbled fails."""
    found = None
    with open(path) as file:
        for number, line in enumerate(file, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            key, equals, text = line.partition("=")
            if not equals:
                raise ModelError(f"{path} line {number} is not 'name = value'")
            if key.strip() != name:
                continue
            if found is not None:
                raise ModelError(f"{name} is given twice in {path}")
            try:
                found = float(text.strip())
            except ValueError:
                raise ModelError(f"{name} = {text.strip()!r} in {path} is not a number") from None
            if not math.isfinite(found):
                raise ModelError(f"{name} = {text.strip()!r} in {path} is not finite")
    if found is None:
        raise ModelError(f"{name} is missing from {path}")
    return found
