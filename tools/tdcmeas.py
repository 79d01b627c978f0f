import itertools
import math
import re
from pathlib import Path

import numpy as np

DEFAULT_CODE = 28
TRIM_CODES = 64
LSB_PER_PERIOD = 64


class MeasureError(ValueError):
    pass


# tables

def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows)
    return [table[:, column] for column in range(columns)]


def read_wrdata(path, vectors):
    columns = read_columns(path, 2 * vectors)
    x = columns[0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(columns[column], x):
            raise MeasureError(f"{path}: column {column + 1} is not the shared scale")
    return x, columns[1::2]


# ngspice figures

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
FAILED_LINE = re.compile(r"^\s*(?:\.?meas\b.*\bfailed!|Error: measure\b)", re.IGNORECASE)


def read_figures(text, names=None):
    figures = {}
    for line in text.splitlines():
        if FAILED_LINE.match(line):
            raise MeasureError(f"failed measure: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        if value.lower() == "failed":
            raise MeasureError(f"failed measure: {line.strip()}")
        if value.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise MeasureError(f"non-finite figure: {line.strip()}")
        if not re.fullmatch(NUMBER, value):
            continue
        if name in figures:
            raise MeasureError(f"figure {name} printed twice")
        figures[name] = float(value)

    if names is not None:
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"figures not found: {', '.join(missing)}")
    return figures


# waveforms

def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and value arrays differ in shape")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, y


def crossing(t, y, level=0.0, edge="rise"):
    t, y = _trace(t, y)
    before, after = y[:-1] - level, y[1:] - level
    if edge == "rise":
        found = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        found = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if len(found) == 0:
        raise MeasureError(f"no {edge} crossing of {level}")

    i = found[0]
    return t[i] + (t[i + 1] - t[i]) * before[i] / (before[i] - after[i])


def ramp_duration(t_samples, diff_samples, t_start):
    t, diff = _trace(t_samples, diff_samples)

    # samples before the end edge see both plates near zero, and noise there
    # would give a false crossing
    keep = t >= t_start
    t, diff = t[keep], diff[keep]
    if len(t) < 2:
        raise MeasureError("fewer than two samples after the ramp start")
    if diff[0] >= 0:
        raise MeasureError("V(C2) is not below V(C1) at the first sample of the ramp")
    return crossing(t, diff, 0.0, "rise") - t_start


# stretch factor and offset

def stretch_factor(duration_a, duration_b, r_a, r_b):
    values = (duration_a, duration_b, r_a, r_b)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite duration or residue")
    if r_b == r_a:
        raise MeasureError("calibration residues are equal")
    return (duration_b - duration_a) / (r_b - r_a)


def theta_from_counts(points):
    low, high = -math.inf, math.inf
    count = 0
    for n, k, r_over_t in points:
        if not (math.isfinite(n) and n == int(n)):
            raise MeasureError(f"count {n} is not an integer")
        if not (math.isfinite(k) and math.isfinite(r_over_t)):
            raise MeasureError("non-finite stretch factor or residue")
        stretched = k * r_over_t
        low = max(low, n - 1 - stretched)
        high = min(high, n - stretched)
        count += 1

    if count == 0:
        raise MeasureError("no counts given")
    # the lower bound is open
    if low >= high:
        raise MeasureError(f"counts disagree, theta range ({low}, {high}] is empty")
    return (low + high) / 2, high - low


# trim

def _trim_currents(codes, i2):
    codes = np.asarray(codes, dtype=float)
    i2 = np.asarray(i2, dtype=float)
    if codes.ndim != 1 or codes.shape != i2.shape:
        raise MeasureError("codes and currents differ in shape")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(i2))):
        raise MeasureError("non-finite code or current")
    if np.any(codes != np.round(codes)):
        raise MeasureError("trim code is not an integer")
    if len(codes) != TRIM_CODES or sorted(codes.astype(int)) != list(range(TRIM_CODES)):
        raise MeasureError(f"expected codes 0 to {TRIM_CODES - 1} once each, got {len(codes)} rows")
    if np.any(i2 <= 0):
        raise MeasureError("ramp current is not positive")
    return i2[np.argsort(codes)]


def trim_table(codes, i2):
    current = _trim_currents(codes, i2)
    ratio = current[DEFAULT_CODE] / current

    # step taken against the smaller of the two factors, so a step reads the
    # same whichever way the code moves
    step = np.maximum(ratio[1:], ratio[:-1]) / np.minimum(ratio[1:], ratio[:-1]) - 1

    figures = {
        "low_ratio": float(ratio.min()),
        "high_ratio": float(ratio.max()),
        "max_step_pct": float(100 * step.max()),
        "reversals": int(np.count_nonzero(ratio[1:] > ratio[:-1])),
    }
    return ratio, figures


def pick_code(k_default, codes, i2, target=64.0):
    current = _trim_currents(codes, i2)
    if not (math.isfinite(k_default) and k_default > 0):
        raise MeasureError(f"stretch factor {k_default} is not positive")
    k = k_default * current[DEFAULT_CODE] / current
    code = int(np.argmin(np.abs(k - target)))
    return code, float(k[code])


def largest_gap(values):
    """Largest gap between the fractional parts of values, taken around the unit circle."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a non-finite one")
    points = np.sort(np.mod(values, 1.0))
    return float(np.diff(np.append(points, points[0] + 1.0)).max())


def calibration_codes(code, k_code, codes, i2, reach=5, count=3):
    """(extra codes, their K, width): one-period calibrations near the chosen code that bracket theta best.

    A count brackets theta to one count, placed by the fractional part of K r. The chosen code's
    calibrations at one and two periods and one period at each extra code leave theta within the
    largest gap between those fractional parts, so the extra codes are picked for the smallest
    largest gap, nearer codes first on a tie. K at an extra code follows the trim table.
    """
    current = _trim_currents(codes, i2)
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    if not (math.isfinite(k_code) and k_code > 0):
        raise MeasureError(f"stretch factor {k_code} is not positive")
    k = k_code * current[code] / current
    near = [other for other in range(code - reach, code + reach + 1) if other != code and 0 <= other < TRIM_CODES]

    def width(extra):
        return largest_gap([k_code, 2 * k_code] + [k[other] for other in extra])

    best = min(itertools.combinations(near, count),
               key=lambda extra: (round(width(extra), 9), sum(abs(other - code) for other in extra), extra))
    return best, [float(k[other]) for other in best], width(best)


# conversion

def interval_lsb(nc, n1, n2, k1, k2, theta1, theta2):
    if k1 <= 0 or k2 <= 0:
        raise MeasureError("stretch factor is not positive")
    return LSB_PER_PERIOD * (nc + (n1 - theta1) / k1 - (n2 - theta2) / k2)


def worst(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite value")
    return max(values, key=abs)


# drift after trim

def read_ramps(path, period, stop):
    t, (c2, c1) = read_wrdata(path, 2)

    # the sample phase decides which half of the comparator clock is read
    slots = t / period
    if np.any(np.abs(slots - np.round(slots)) > 1e-6) or np.any(np.abs(np.diff(slots) - 1) > 1e-6):
        raise MeasureError(f"{path}: samples are not on the {period:g} s grid")
    if t[-1] < stop - period / 2:
        raise MeasureError(f"{path}: record ends at {t[-1]:.6g} s, before {stop:.6g} s")
    return t, c2 - c1


def calibration_windows(bench, first_edge, period):
    """(end edge, release) of each calibration ramp, from the SYNC source of a channel testbench."""
    lines = [line for line in bench.splitlines() if line.split()[:1] == ["vsync"]]
    if len(lines) != 1:
        raise MeasureError(f"expected one vsync source, found {len(lines)}")
    match = re.search(r"\bpwl\s*\(([^)]*)\)", lines[0], re.IGNORECASE)
    words = match[1].split() if match else []
    if len(words) < 4 or len(words) % 2:
        raise MeasureError(f"vsync is not a pwl source: {lines[0].strip()}")

    times, levels = [], []
    for time_word, level_word in zip(words[::2], words[1::2]):
        scaled = re.fullmatch(rf"({NUMBER})(n?)", time_word)
        if not scaled or level_word not in ("0", "{vddd}"):
            raise MeasureError(f"vsync point {time_word} {level_word} is not a time in ns and 0 or {{vddd}}")
        times.append(float(scaled[1]) * (1e-9 if scaled[2] else 1.0))
        levels.append(level_word != "0")

    # sync is sampled by the end flip-flop, so a ramp starts on the clock edge after the rise
    # and its last clean sample is the release
    windows = []
    for index in range(1, len(times)):
        if levels[index] and not levels[index - 1]:
            windows.append([first_edge + period * math.ceil((times[index] - first_edge) / period), None])
        elif levels[index - 1] and not levels[index] and windows and windows[-1][1] is None:
            windows[-1][1] = times[index - 1]
    if len(windows) != 2 or any(release is None or release <= end for end, release in windows):
        raise MeasureError(f"vsync does not hold two calibration ramps: {lines[0].strip()}")
    return tuple(end for end, _ in windows), tuple(release for _, release in windows)


def calibration_stretch(t, diff, ends, limits, period):
    if len(ends) != 2 or len(limits) != 2:
        raise MeasureError("expected the one-period and the two-period ramp")
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)

    durations = []
    for end, limit in zip(ends, limits):
        keep = t <= limit
        durations.append(ramp_duration(t[keep], diff[keep], end))
    return stretch_factor(durations[0], durations[1], period, 2 * period)


def drift_pct(k, k_nominal):
    if not all(math.isfinite(value) and value > 0 for value in (k, k_nominal)):
        raise MeasureError(f"stretch factors {k} and {k_nominal} are not both positive")
    return 100 * (k / k_nominal - 1)


def worst_drift(drifts):
    if not drifts:
        raise MeasureError("no drift values")
    if not all(math.isfinite(value) for value in drifts.values()):
        raise MeasureError("non-finite drift")
    name = max(drifts, key=lambda point: abs(drifts[point]))
    return name, drifts[name]


def leakage_na(text):
    figures = read_figures(text, ["leak_c1", "leak_c2"])
    return 1e9 * figures["leak_c1"], 1e9 * figures["leak_c2"]
