# ---------------------------------------------------------------------------
# model_parameter_math.py  parameter file, noise fits and corner headers
# ---------------------------------------------------------------------------

import math
import re

import numpy as np


class ParameterError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

SCALAR_NAMES = ("reference_current", "pedestal_current", "we_leakage_current",
                "capacitance", "align_voltage", "leakage_current",
                "threshold_noise", "loop_crossover", "isns_noise_current",
                "isns_noise_white", "reference_noise_white")

# count name: the numbered names that it counts
LIST_NAMES = {
    "fold_charge_points": ("fold_charge_current", "fold_charge",
                           "down_edge_charge"),
    "isns_noise_poles":   ("isns_noise_pole", "isns_noise_level"),
    "reference_noise_poles": ("reference_noise_pole", "reference_noise_level"),
}

# Values that must be above zero. The residual charge, the charge of the
# change from up to down, the align level and the leakage carry a sign, and
# noise levels may be zero.
POSITIVE_NAMES = ("reference_current", "pedestal_current", "capacitance",
                  "threshold_noise", "loop_crossover", "isns_noise_current",
                  "fold_charge_current", "isns_noise_pole",
                  "reference_noise_pole")

NONNEGATIVE_NAMES = ("isns_noise_white", "reference_noise_white",
                     "isns_noise_level", "reference_noise_level")

CORNER_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return number


def _check_sign(name, value):
    base = re.sub(r"_\d+$", "", name)
    if base in POSITIVE_NAMES and value <= 0:
        raise ParameterError(f"{name} must be above zero, not {value!r}")
    if base in NONNEGATIVE_NAMES and value < 0:
        raise ParameterError(f"{name} must not be negative, not {value!r}")


def check_parameters(parameters):
    """Return the parameters as numbers, in file order, or raise."""
    names = dict(parameters)
    corner = names.pop("corner", None)
    if corner is None or not CORNER_WORD.match(str(corner)):
        raise ParameterError(f"corner must be a bare word, not {corner!r}")
    checked = {"corner": str(corner)}

    for name in SCALAR_NAMES:
        if name not in names:
            raise ParameterError(f"missing parameter {name}")
        checked[name] = _finite(name, names.pop(name))
        _check_sign(name, checked[name])

    for count_name, list_names in LIST_NAMES.items():
        if count_name not in names:
            raise ParameterError(f"missing parameter {count_name}")
        count = _finite(count_name, names.pop(count_name))
        if count != int(count) or count < 1:
            raise ParameterError(f"{count_name} must be a whole number of 1 or more")
        checked[count_name] = int(count)
        for index in range(1, int(count) + 1):
            for list_name in list_names:
                name = f"{list_name}_{index}"
                if name not in names:
                    raise ParameterError(f"missing parameter {name}")
                checked[name] = _finite(name, names.pop(name))
                _check_sign(name, checked[name])

    if names:
        raise ParameterError(f"unknown parameters: {', '.join(sorted(names))}")

    currents = [checked[f"fold_charge_current_{index}"]
                for index in range(1, checked["fold_charge_points"] + 1)]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise ParameterError("fold charge currents must ascend")
    return checked


def format_parameters(parameters, comments=()):
    """Text of a parameter file, comments first."""
    checked = check_parameters(parameters)
    width = max(len(name) for name in checked)
    lines = [f"# {comment}" if comment else "#" for comment in comments]
    if lines:
        lines.append("")
    for name, value in checked.items():
        text = value if name == "corner" else (
            str(value) if isinstance(value, int) else f"{value:.9g}")
        lines.append(f"{name:<{width}} = {text}")
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    """Read a parameter file back, with the same checks as the model."""
    parameters = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ParameterError(f"line {number} is not 'name = value': {raw!r}")
        name, value = (part.strip() for part in line.split("=", 1))
        if not name or not value or name in parameters:
            raise ParameterError(f"line {number} is empty or repeated: {raw!r}")
        parameters[name] = value
    return check_parameters(parameters)


# ---------------------------------------------------------------------------
# Shaped noise: white plus one-pole sections
# ---------------------------------------------------------------------------

def shaped_noise(frequency, white, poles, levels):
    """S(f) = white + sum of level / (1 + (f / pole)^2)."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.full(frequency.shape, float(white))
    for pole, level in zip(poles, levels):
        spectrum = spectrum + level / (1 + (frequency / pole) ** 2)
    return spectrum


def nonnegative_least_squares(matrix, target, iterations=200):
    """Lawson and Hanson's active-set solution of min |A x - b|, x >= 0."""
    rows, columns = matrix.shape
    solution = np.zeros(columns)
    passive = np.zeros(columns, dtype=bool)
    scale = max(1.0, float(np.abs(matrix).max()) * float(np.abs(target).max()))
    tolerance = 1e-12 * scale

    for _ in range(iterations):
        gradient = matrix.T @ (target - matrix @ solution)
        free = ~passive & (gradient > tolerance)
        if not free.any():
            return solution
        passive[np.argmax(np.where(free, gradient, -np.inf))] = True

        while True:
            trial = np.zeros(columns)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], target,
                                             rcond=None)[0]
            if (trial[passive] > 0).all():
                solution = trial
                break
            blocked = passive & (trial <= 0)
            step = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + step * (trial - solution)
            passive &= solution > 1e-15 * max(1.0, float(solution.max()))
            solution[~passive] = 0.0
    raise ParameterError("non-negative fit did not converge")


def fit_shaped_noise(frequency, spectrum, poles):
    """Fit white and one level a pole to a power spectrum, levels >= 0.

    The fit weighs relative error, so that every decade counts alike.
    Returns (white, levels, worst relative error over the points).
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape:
        raise ParameterError("noise spectrum: frequency and density differ in shape")
    if len(frequency) < 2 * (len(poles) + 1):
        raise ParameterError(f"noise spectrum: {len(frequency)} points are too few")
    if not (np.isfinite(frequency).all() and np.isfinite(spectrum).all()):
        raise ParameterError("noise spectrum holds a value that is not finite")
    if (frequency <= 0).any() or (spectrum <= 0).any():
        raise ParameterError("noise spectrum holds a zero or negative value")
    if (np.diff(frequency) <= 0).any():
        raise ParameterError("noise spectrum frequencies do not ascend")

    scale = float(np.median(spectrum))
    shapes = [np.ones_like(frequency)] + [1 / (1 + (frequency / pole) ** 2)
                                          for pole in poles]
    matrix = np.column_stack([shape * scale / spectrum for shape in shapes])
    solution = nonnegative_least_squares(matrix, np.ones_like(frequency))
    white, levels = solution[0] * scale, list(solution[1:] * scale)
    fitted = shaped_noise(frequency, white, poles, levels)
    error = float(np.max(np.abs(fitted / spectrum - 1)))
    return white, levels, error


def decade_poles(low, high):
    """One pole a decade from low to high, both included."""
    first, last = math.log10(low), math.log10(high)
    if first != int(first) or last != int(last) or last < first:
        raise ParameterError("pole range must run between powers of ten")
    return [10.0 ** exponent for exponent in range(int(first), int(last) + 1)]


def read_columns(text, what):
    """The two columns of ngspice wrdata of one vector, as arrays."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ParameterError(f"{what} line {number} has {len(fields)} fields")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ParameterError(f"{what} line {number} is not numeric") from None
    if not rows:
        raise ParameterError(f"{what} file is empty")
    first, second = (np.array(column) for column in zip(*rows))
    return first, second


def read_spectrum(text):
    """Frequency and power density from ngspice wrdata of a noise density."""
    frequency, density = read_columns(text, "spectrum")
    return frequency, density ** 2


def window_code_noise(frequency, spectrum, reference_current,
                      window=256e-6, period=388e-6, folds=64):
    """Code noise in LSB of a current noise seen through the up windows.

    The bridge takes isns into the integrator in one window a fold, so the
    count sees the spectrum through that window train. One LSB is one clock
    of reference charge, Iref x 1 us.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    x = np.pi * frequency * window
    y = np.pi * frequency * period
    weight = (window * np.sin(x) / x * np.sin(folds * y) / np.sin(y)) ** 2
    values = spectrum * weight
    variance = float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)
    if not math.isfinite(variance) or variance < 0:
        raise ParameterError("window code noise is not finite")
    return math.sqrt(variance) / (reference_current * 1e-6)


# ---------------------------------------------------------------------------
# Switch edges
# ---------------------------------------------------------------------------

def read_waveform(text):
    """Time and value from ngspice wrdata of one vector."""
    time, value = read_columns(text, "waveform")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ParameterError("waveform holds a value that is not finite")
    if (np.diff(time) <= 0).any():
        raise ParameterError("waveform times do not ascend")
    return time, value


def ramp_at(time, value, window, instant):
    """Straight line fitted to the waveform over window, taken at instant."""
    start, stop = window
    if not start < stop:
        raise ParameterError(f"ramp window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ParameterError(f"ramp window {start:g} to {stop:g} s is outside "
                             f"the waveform, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ParameterError(f"ramp window {start:g} to {stop:g} s holds "
                             f"{int(inside.sum())} points")
    return float(np.polyfit(time[inside] - instant, value[inside], 1)[1])


def edge_step(time, value, edge, before, after):
    """Step across an edge, the ramp after less the ramp before, both at it."""
    if not before[1] <= edge <= after[0]:
        raise ParameterError(f"edge at {edge:g} s is not between its ramps")
    return (ramp_at(time, value, after, edge)
            - ramp_at(time, value, before, edge))


# ---------------------------------------------------------------------------
# Corner headers
# ---------------------------------------------------------------------------

KIT_LEVELS = {"nominal": ("nom", "typical"), "high": ("high", "high"),
              "low": ("low", "low")}

HEADER_LINES = (
    ("title",      r"\* (\S+)(.*)"),
    ("mismatch",   r"\.param MC_MM_SWITCH=(\d+)"),
    ("fet",        r"\.include (\S*)/continuous/parameters_fet_(\w+)\.spice"),
    ("res",        r"\.include (\S*)/continuous/parameters_res_(\w+)\.spice"),
    ("cap",        r"\.include (\S*)/continuous/parameters_cap_(\w+)\.spice"),
    ("corner",     r"\.include (\S*)/corners/(\w+)\.spice"),
    ("cells",      r"\.include (\S*)/corners/(\w+)/specialized_cells\.spice"),
    ("rescap",     r"\.include (\S*)/rescap/res_([a-z]+)__cap_([a-z]+)\.spice"),
    ("rescap_lin", r"\.include (\S*)/rescap/res_([a-z]+)__cap_([a-z]+)__lin\.spice"),
    ("seed",       r"\.option seed=(\d+)(.*)"),
    ("temp",       r"\.temp (\S+)"),
    ("vdd",        r"\.param vdd=(\S+)"),
)


def corner_header(text, corner, seed=None):
    """Header of another corner, or of a mismatch sample, from a given one.

    corner holds name, process, vdd, temp and optionally res and cap, as in
    the limits file. With a seed the sample has mismatch on and that seed.
    Every line that the rewrite needs must appear exactly once.
    """
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise ParameterError(f"corner lacks {key}")
    process = str(corner["process"])
    if not re.fullmatch(r"[a-z]{2}", process):
        raise ParameterError(f"corner process {process!r} is not a kit corner")
    levels = {}
    for key in ("res", "cap"):
        level = corner.get(key, "nominal")
        if level not in KIT_LEVELS:
            raise ParameterError(f"corner {key} {level!r} is not nominal, high or low")
        levels[key] = KIT_LEVELS[level]
    vdd = _finite("vdd", corner["vdd"])
    temp = _finite("temp", corner["temp"])

    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        for key, pattern in HEADER_LINES:
            if (key == "title") != (index == 0):
                continue
            match = re.fullmatch(pattern, line.strip())
            if match:
                if key in found:
                    raise ParameterError(f"header holds its {key} line twice")
                found[key] = (index, match)
    missing = [key for key, _ in HEADER_LINES if key not in found]
    if missing:
        raise ParameterError(f"header lacks its {', '.join(missing)} line")

    def put(key, new):
        lines[found[key][0]] = new

    def kit(key):
        return found[key][1].group(1)

    put("title", f"* {corner['name']}{found['title'][1].group(2)}")
    put("mismatch", f".param MC_MM_SWITCH={0 if seed is None else 1}")
    put("fet", f".include {kit('fet')}/continuous/parameters_fet_{process}.spice")
    put("res", f".include {kit('res')}/continuous/parameters_res_{levels['res'][0]}.spice")
    put("cap", f".include {kit('cap')}/continuous/parameters_cap_{levels['cap'][0]}.spice")
    put("corner", f".include {kit('corner')}/corners/{process}.spice")
    put("cells", f".include {kit('cells')}/corners/{process}/specialized_cells.spice")
    rescap = f"res_{levels['res'][1]}__cap_{levels['cap'][1]}"
    put("rescap", f".include {kit('rescap')}/rescap/{rescap}.spice")
    put("rescap_lin", f".include {kit('rescap_lin')}/rescap/{rescap}__lin.spice")
    old_seed = found["seed"][1]
    put("seed", f".option seed={old_seed.group(1) if seed is None else int(seed)}"
                f"{old_seed.group(2)}")
    put("temp", f".temp {temp:g}")
    put("vdd", f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Worst cases of the conversion time
# ---------------------------------------------------------------------------

def align_clocks(capacitance, align_voltage, reference_current, clock=1e-6):
    """Clocks of the align phase, C (vint after reset - vth) / (Iref Tclk)."""
    return capacitance * align_voltage / (reference_current * clock)


def low_reference(records, ibias_low, sigmas=3.0, minimum_samples=30):
    """Lowest Iref over corners, at its mean - sigmas x sigma, times ibias_low.

    records are dicts with 'corner' and 'reference_current', one for each
    mismatch sample. Each corner needs minimum_samples of them. Returns
    {'where', 'corner', 'mean', 'sigma', 'samples', 'reference_current'} of
    the corner with the lowest result; sigma is the sample deviation (n - 1).
    """
    if not 0.0 < ibias_low <= 1.0:
        raise ParameterError(f"ibias factor {ibias_low} is not in (0, 1]")
    corners = {}
    for record in records:
        value = _finite("reference_current", record["reference_current"])
        if value <= 0:
            raise ParameterError(f"reference_current {value} at {record['corner']} "
                                 "is not positive")
        corners.setdefault(record["corner"], []).append(value)
    if not corners:
        raise ParameterError("no mismatch samples to take Iref's spread from")
    results = []
    for corner, values in corners.items():
        if len(values) < minimum_samples:
            raise ParameterError(f"{corner} has {len(values)} mismatch samples of Iref, "
                                 f"fewer than {minimum_samples}")
        mean = float(np.mean(values))
        sigma = float(np.std(values, ddof=1))
        low = (mean - sigmas * sigma) * ibias_low
        results.append({
            "where": (f"{corner}, mean {mean * 1e9:.4f} nA - {sigmas:g} sigma "
                      f"({100 * sigma / mean:.3f} %) of {len(values)} samples, "
                      f"ibias x {ibias_low:g}"),
            "corner": corner, "mean": mean, "sigma": sigma,
            "samples": len(values), "reference_current": low})
    return min(results, key=lambda result: result["reference_current"])


def lowest(records, key):
    """Record with the lowest value of key; records are dicts with a 'where'."""
    if not records:
        raise ParameterError(f"no runs to take the lowest {key} from")
    return min(records, key=lambda record: record[key])


def highest(records, key):
    if not records:
        raise ParameterError(f"no runs to take the highest {key} from")
    return max(records, key=lambda record: record[key])
