#!/usr/bin/python3
"""Datasheet figures from the build folder of a sign-off run."""

import argparse
import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
import zlib
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NETLISTS = {"schematic": "schematic", "layout": "extracted"}
LIMIT_FILES = ("tdc.limits.toml", "channel.limits.toml")
FIGURE_SIZE = (6.4, 3.8)
DPI = 90


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tdcmeas = load("tdcmeas", ROOT / "tools" / "tdcmeas.py")
conversion = load("conversion", ROOT / "benches" / "conversion.py")

FIGURE = re.compile(rf"([A-Za-z_]\w*) = ({tdcmeas.NUMBER})")
POINT = re.compile(r"k_(\d+)p(\d+)_(m?)(\d+)")
RUN_LINE = re.compile(rf"(\w+): ({tdcmeas.NUMBER}) ns, coarse (-?\d+), fine (\d+) and (\d+), "
                      rf"error ({tdcmeas.NUMBER}) LSB, valid ({tdcmeas.NUMBER}) ns after stop")

Series = namedtuple("Series", "corner netlist label points")
Conversion = namedtuple("Conversion", "name interval_ns error_lsb valid_ns row wake")


class PlotError(ValueError):
    pass


# run folder

def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def spec_folder(run, config):
    folder = Path(run) / "signoff" / config / "spec"
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder; give the build folder of a finished signoff run")
    return folder


def netlist(run, config, row, corner):
    """Schematic or extracted, as signoff's values.csv gives it for a row at a corner."""
    path = need(spec_folder(run, config) / "values.csv")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}: header {reader.fieldnames} is not signoff's")
        kinds = {line["netlist"] for line in reader if line["row"] == row and line["where"] == corner}
    if len(kinds) != 1:
        raise PlotError(f"{path}: row {row} at {corner} has netlists {sorted(kinds) or 'none'}")
    kind = kinds.pop()
    if kind not in NETLISTS:
        raise PlotError(f"{path}: row {row} at {corner} ran on {kind!r}, neither a schematic nor a layout")
    return NETLISTS[kind]


def limits(row):
    for name in LIMIT_FILES:
        for spec in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            if spec["name"] == row:
                return spec.get("min"), spec.get("max")
    raise PlotError(f"no row {row} in the limits")


def read_log(path):
    """(name, value) figures and (line number, text) comments of a command bench's log, in order.

    Any other line, such as a bench's error message, fails the read.
    """
    path = need(path)
    figures, comments = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            comments.append((number, text[1:].strip()))
            continue
        match = FIGURE.fullmatch(text)
        if not match or not math.isfinite(float(match[2])):
            raise PlotError(f"{path}:{number}: neither a figure nor a comment: {text!r}")
        figures.append((match[1], float(match[2])))
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures, comments


def once(path, figures):
    found = {}
    for name, value in figures:
        if name in found:
            raise PlotError(f"{path}: {name} printed twice")
        found[name] = value
    return found


def require(path, found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")


# trim bench

def trim_path(run, corner):
    return spec_folder(run, "tdc") / "trim" / corner / "trim_i2.txt"


def read_trim(path):
    """K over K at the default code for codes 0 to 63, the step in % between adjacent codes, and the bench's figures."""
    try:
        codes, i2 = tdcmeas.read_columns(need(path), 2)
        ratio, figures = tdcmeas.trim_table(codes, i2)
    except tdcmeas.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    step = 100 * (np.maximum(ratio[1:], ratio[:-1]) / np.minimum(ratio[1:], ratio[:-1]) - 1)
    return ratio, step, figures


def trim_series(run):
    found = []
    for corner in CORNERS:
        ratio, step, figures = read_trim(trim_path(run, corner))
        label = f"{corner}, largest step {figures['max_step_pct']:.3f} %"
        found.append(Series(corner, netlist(run, "tdc", "trim_low", corner), label, (ratio, step)))
    return found


# drift bench

def drift_path(run, corner):
    return spec_folder(run, "channel") / "drift" / corner / "command.log"


def point(name):
    """(supply, temperature) of a stretch factor printed as k_1p08_m40, or None for any other name."""
    match = POINT.fullmatch(name)
    if not match:
        return None
    return float(f"{match[1]}.{match[2]}"), float(match[4]) * (-1 if match[3] else 1)


def read_drift(path):
    """Trim code, K at 1.2 V and 27 C, and the drift in % at each (supply, temperature)."""
    figures, _ = read_log(path)
    found = once(path, [(name, value) for name, value in figures if name != "drift_pct"])
    require(path, found, ["code", "k_nominal", "worst_drift_pct"])
    code = found["code"]
    if code != int(code) or not 0 <= code < tdcmeas.TRIM_CODES:
        raise PlotError(f"{path}: trim code {code} is not one of the 64")

    k = {point(name): value for name, value in found.items() if point(name)}
    extremes = [(vdd, temp) for vdd in (1.08, 1.32) for temp in (-40.0, 85.0)]
    missing = [point for point in extremes if point not in k]
    if missing:
        raise PlotError(f"{path}: no stretch factor at {missing}")

    # each drift_pct follows the stretch factor that it is taken from
    drift = {(1.2, 27.0): 0.0}
    previous = None
    for name, value in figures:
        if name == "drift_pct":
            where = point(previous or "")
            if not where:
                raise PlotError(f"{path}: drift_pct follows {previous}, not a stretch factor")
            expected = tdcmeas.drift_pct(k[where], found["k_nominal"])
            if abs(expected - value) > 2e-4:
                raise PlotError(f"{path}: drift_pct {value} at {where} against {expected:.4f} from the stretch factors")
            drift[where] = value
        previous = name
    missing = [point for point in extremes if point not in drift]
    if missing:
        raise PlotError(f"{path}: no drift_pct at {missing}")
    return {"code": int(code), "k_nominal": found["k_nominal"], "drift": drift}


def drift_series(run):
    found = []
    for corner in CORNERS:
        result = read_drift(drift_path(run, corner))
        label = f"{corner}, code {result['code']}, K {result['k_nominal']:.2f}"
        found.append(Series(corner, netlist(run, "channel", "drift_extracted", corner), label, result["drift"]))
    return found


# conversion bench

def conversion_path(run, corner):
    return spec_folder(run, "tdc") / "conversion" / corner / "command.log"


def read_conversion(path):
    """Every conversion of the bench in its order, checked against the figures that signoff judges."""
    figures, comments = read_log(path)
    events = {name: list(runs) for name, runs in conversion.RUNS.items()}
    found = []
    for number, text in comments:
        name = text.split(":", 1)[0]
        if name not in events:
            continue
        match = RUN_LINE.fullmatch(text)
        if not match:
            raise PlotError(f"{path}:{number}: garbled conversion line: {text!r}")
        if not events[name]:
            raise PlotError(f"{path}:{number}: more conversions of {name} than the bench runs")
        _, interval, row = events[name].pop(0)
        interval_ns = float(match[2])
        if abs(interval_ns - 1e9 * interval) > 0.05:
            raise PlotError(f"{path}:{number}: {name} converted {interval_ns} ns, not {1e9 * interval:.1f} ns")
        found.append(Conversion(name, interval_ns, float(match[6]), float(match[7]), row,
                                name in conversion.WAKE_RUNS))
    left = [name for name, runs in events.items() if runs]
    if left:
        raise PlotError(f"{path}: no conversion line for {', '.join(left)}")

    # printed errors carry three decimals, the figures four
    for row in ("interval", "function"):
        printed = [value for name, value in figures if name == f"{row}_error_lsb"]
        errors = [each.error_lsb for each in found if each.row == row]
        if len(printed) != len(errors) or any(abs(a - b) > 6e-4 for a, b in zip(printed, errors)):
            raise PlotError(f"{path}: {row}_error_lsb {printed} against conversions {errors}")
    single = once(path, [(name, value) for name, value in figures if not name.endswith("_error_lsb")
                         or name == "wake_error_lsb"])
    require(path, single, ["wake_error_lsb", "conversion_time_us"])
    wake = tdcmeas.worst([each.error_lsb for each in found if each.wake])
    if abs(single["wake_error_lsb"] - wake) > 6e-4:
        raise PlotError(f"{path}: wake_error_lsb {single['wake_error_lsb']} against the wake conversion's {wake}")
    if abs(single["conversion_time_us"] - max(each.valid_ns for each in found) / 1e3) > 1.1e-4:
        raise PlotError(f"{path}: conversion_time_us {single['conversion_time_us']} against the conversions' valid times")
    return found


def conversion_series(run):
    found = []
    for corner in CORNERS:
        runs = read_conversion(conversion_path(run, corner))
        found.append(Series(corner, netlist(run, "tdc", "interval", corner), corner,
                            [(each.interval_ns, each.error_lsb, each.wake) for each in runs]))
    return found


# figures

def heading(text, series):
    """A title that names the netlists and corners that the series come from."""
    kinds = sorted({each.netlist for each in series})
    corners = [each.corner for each in series]
    listed = corners[0] if len(corners) == 1 else f"{', '.join(corners[:-1])} and {corners[-1]}"
    return f"{text}\n{' and '.join(kinds)}, {listed}"


def colour(series):
    return COLOURS.get(series.corner, "black")


def limit_lines(axes, row):
    for value in limits(row):
        if value is not None:
            axes.axhline(value, color="0.4", linestyle=":", linewidth=1)


def save(figure, title, run, path):
    figure.suptitle(title, fontsize=9)
    figure.text(0.01, 0.01, f"read from {Path(run).resolve()}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Title": title.replace("\n", ", "), "Source": str(Path(run).resolve())})
    plt.close(figure)
    return path


def plot_trim(series, run, path):
    figure, (ratio_axes, step_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                                   gridspec_kw={"height_ratios": (3, 2)})
    codes = np.arange(tdcmeas.TRIM_CODES)
    for each in series:
        ratio, step = each.points
        ratio_axes.plot(codes, ratio, color=colour(each), linewidth=1, label=each.label)
        step_axes.plot(codes[1:] - 0.5, step, color=colour(each), linewidth=1)
    ratio_axes.axhline(limits("trim_low")[1], color="0.4", linestyle=":", linewidth=1)
    ratio_axes.axhline(limits("trim_high")[0], color="0.4", linestyle=":", linewidth=1)
    limit_lines(step_axes, "trim_step")
    for axes in (ratio_axes, step_axes):
        axes.axvline(tdcmeas.DEFAULT_CODE, color="0.7", linewidth=0.8)
        axes.grid(alpha=0.3)
    step_axes.set_xlim(0, tdcmeas.TRIM_CODES - 1)
    step_axes.set_ylim(0, None)
    step_axes.set_xlabel("trim code")
    ratio_axes.set_ylabel(f"K / K at code {tdcmeas.DEFAULT_CODE}")
    step_axes.set_ylabel("step (%)")
    ratio_axes.legend(fontsize=7)
    return save(figure, heading("Trim ratio of the ramp source over its 64 codes", series), run, path)


def plot_drift(series, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    temps = (-40.0, 85.0)
    for each in series:
        for vdd, style in ((1.08, "--"), (1.32, "-")):
            axes.plot(temps, [each.points[(vdd, temp)] for temp in temps], color=colour(each), linestyle=style,
                      marker="o", markersize=4, linewidth=1, label=f"{each.label}, {vdd:g} V")
        axes.plot([27.0], [each.points[(1.2, 27.0)]], color=colour(each), marker="s", markersize=4, linestyle="")
    limit_lines(axes, "drift_extracted")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("K change from 1.2 V, 27 C (%)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    return save(figure, heading("Trimmed stretch factor over supply and temperature", series), run, path)


def plot_intervals(series, run, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for each in series:
        intervals, errors, wake = (np.array(values) for values in zip(*each.points))
        axes.plot(intervals[~wake], errors[~wake], color=colour(each), marker="o", linestyle="", label=each.label)
        if wake.any():
            axes.plot(intervals[wake], errors[wake], color=colour(each), marker="o", markerfacecolor="none",
                      linestyle="", label=f"{each.label}, start 1 us after wake-up")
    limit_lines(axes, "interval")
    axes.set_xscale("log")
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("error (LSB)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    return save(figure, heading("Interval error, trim and constants held from 1.2 V and 27 C", series),
                run, path)


def add_text(path, key, value):
    """A tEXt chunk inserted before the PNG's IEND, leaving the image data as it is."""
    data = Path(path).read_bytes()
    end = data.rfind(b"IEND") - 4
    if not data.startswith(b"\x89PNG\r\n\x1a\n") or end < 8:
        raise PlotError(f"{path} is not a PNG")
    body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = (len(body) - 4).to_bytes(4, "big") + body + zlib.crc32(body).to_bytes(4, "big")
    Path(path).write_bytes(data[:end] + chunk + data[end:])


def plot_layout(run):
    """The drawn channel from the run's GDS, by doc/plot_layout.py in KLayout's Python."""
    gds = need(Path(run) / "layout" / "tdc_channel.gds")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set; it must name a Python with KLayout's klayout module")
    subprocess.run([python, str(ROOT / "doc" / "plot_layout.py"), str(gds)], check=True)
    path = ROOT / "doc" / "tdc_channel_layout.png"
    add_text(path, "Source", str(gds.resolve()))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build folder of a signoff run, holding signoff/tdc and signoff/channel")
    run = parser.parse_args().run

    # every input read before any figure is drawn
    trim, drift, intervals = trim_series(run), drift_series(run), conversion_series(run)

    written = [plot_trim(trim, run, ROOT / "doc" / "trim_ratio.png"),
               plot_drift(drift, run, ROOT / "doc" / "drift_extracted.png"),
               plot_intervals(intervals, run, ROOT / "doc" / "interval_error.png"),
               plot_layout(run)]
    for path in written:
        print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
