import itertools
import math
import re
from pathlib import Path

import numpy as np

DEFAULT_CODE = 28
TRIM_CODES = 64
# trim law, i2 = u (TRIM_BASE + code)
TRIM_BASE = 208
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


# stretch factor

def stretch_factor(duration_a, duration_b, r_a, r_b):
    values = (duration_a, duration_b, r_a, r_b)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite duration or residue")
    if r_b == r_a:
        raise MeasureError("calibration residues are equal")
    return (duration_b - duration_a) / (r_b - r_a)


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


def _check_codes(*codes):
    for each in codes:
        if not 0 <= each < TRIM_CODES:
            raise MeasureError(f"trim code {each} is outside 0 to {TRIM_CODES - 1}")


def stretch_ratios(codes, i2, code, others):
    """K at each of the other codes over K at code, from the trim table."""
    current = _trim_currents(codes, i2)
    _check_codes(code, *others)
    return [float(current[code] / current[other]) for other in others]


def law_ratios(code, others, base=TRIM_BASE):
    """K at each of the other codes over K at code, from the trim law alone, as a tester has it."""
    _check_codes(code, *others)
    return [(base + code) / (base + other) for other in others]


def neighbour_codes(code, count=3):
    """count adjacent trim codes around code, shifted inside the range at its ends."""
    if not 0 <= code < TRIM_CODES:
        raise MeasureError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    first = min(max(code - count // 2, 0), TRIM_CODES - count)
    return list(range(first, first + count))


def _vertices(lines):
    """Corners of the polygon where every (a, b, c) holds a K + b theta <= c."""
    scale = max(abs(c) for _, _, c in lines) + 1
    corners = []
    for (a1, b1, c1), (a2, b2, c2) in itertools.combinations(lines, 2):
        det = a1 * b2 - a2 * b1
        if abs(det) < 1e-12:
            continue
        k = (c1 * b2 - c2 * b1) / det
        theta = (a1 * c2 - a2 * c1) / det
        if all(a * k + b * theta <= c + 1e-9 * scale for a, b, c in lines):
            corners.append((k, theta))
    return np.array(corners)


def constants_from_counts(points):
    """(K, theta, span at one period, span at two periods) of a channel from its calibration counts alone.

    Each point (count, ratio, periods) holds count - 1 < K ratio periods + theta <= count, where ratio is
    K at that calibration's trim code over K at the chosen code. K + theta and 2 K + theta, the stretched
    counts of one- and two-period residues at the chosen code, are set to the middle of their spans over
    the polygon that the points leave, so a residue between one and two periods reads at most half the
    larger span off.
    """
    lines = []
    for count, ratio, periods in points:
        if not (math.isfinite(count) and count == int(count)):
            raise MeasureError(f"count {count} is not an integer")
        if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(periods) and periods > 0):
            raise MeasureError(f"ratio {ratio} or periods {periods} is not positive")
        slope = ratio * periods
        lines += [(slope, 1.0, float(count)), (-slope, -1.0, 1.0 - count)]
    if len({round(line[0], 12) for line in lines[::2]}) < 2:
        raise MeasureError("the counts need calibrations of two different stretches")

    corners = _vertices(lines)
    if len(corners) == 0:
        raise MeasureError("counts disagree, no K and theta meet them all")
    one = corners[:, 0] + corners[:, 1]
    two = 2 * corners[:, 0] + corners[:, 1]
    middle_one = (one.min() + one.max()) / 2
    middle_two = (two.min() + two.max()) / 2
    return (float(middle_two - middle_one), float(2 * middle_one - middle_two),
            float(np.ptp(one)), float(np.ptp(two)))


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


# comparator decisions

def rises(t, y, level):
    """Times of every rising crossing of a level, interpolated between samples."""
    t, y = _trace(t, y)
    before, after = y[:-1] - level, y[1:] - level
    found = np.nonzero((before < 0) & (after >= 0))[0]
    return t[found] + (t[found + 1] - t[found]) * before[found] / (before[found] - after[found])


def decision_count(t, cmp, end, release, period, level):
    """Index of the first ramp clock edge whose evaluation raises CMP, the end edge counting 0."""
    t, cmp = _trace(t, cmp)
    if not (math.isfinite(period) and period > 0 and end < release):
        raise MeasureError(f"no ramp from {end:.6g} s to {release:.6g} s at a period of {period:.6g} s")
    if t[0] > end or t[-1] < release:
        raise MeasureError(f"CMP is recorded from {t[0]:.6g} to {t[-1]:.6g} s, not over its ramp from {end:.6g} to {release:.6g} s")
    if np.interp(end, t, cmp) >= level:
        raise MeasureError(f"CMP is already high at the end edge {end:.6g} s")

    after = rises(t, cmp, level)
    after = after[after > end]
    if len(after) == 0 or after[0] > release:
        raise MeasureError(f"CMP never rises between the end edge {end:.6g} s and the release {release:.6g} s")
    return int(math.floor((after[0] - end) / period))


def trip_point(t, c1, c2, cmp, end, release, period, level):
    """(C2 - C1 at the clock edge whose evaluation raises CMP, that edge's index from the end edge)."""
    index = decision_count(t, cmp, end, release, period, level)
    t, c1 = _trace(t, c1)
    _, c2 = _trace(t, c2)
    return float(np.interp(end + index * period, t, c2 - c1)), index
