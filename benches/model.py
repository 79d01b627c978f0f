#!/usr/bin/python3
"""Real-number model on block figures of the corner, against the transistor stretch deck of the same corner."""

import concurrent.futures
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

ROOT = tdcrun.ROOT
V_REF = 0.17
LEVELS = (0.10, 0.25)
DELAYS = ("event_delay", "cal_delay", "end_delay", "ramp_delay", "sample_delay")
# the edges deck reads C1 7.5 ns after each end edge, after one evaluation; its calibration residue is one period
EDGES_HOLD_NS = 7.5
CAL_RESIDUE_NS = 10.0
MODEL_SOURCES = [ROOT / "model" / "tdc_model.sv", ROOT / "model" / "model_stretch_tb.sv"]
_FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$", re.I)


def printed(text, names, source):
    """{name: value} of 'name = value' lines; a missing, repeated or non-finite name raises."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise tdcrun.RunError(f"{source} prints {name} twice")
            try:
                value = float(match[2])
            except ValueError:
                raise tdcrun.RunError(f"{source} prints {name} = {match[2]}") from None
            if not np.isfinite(value):
                raise tdcrun.RunError(f"{source} prints {name} = {match[2]}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise tdcrun.RunError(f"{source} does not print {', '.join(missing)}")
    return found


# block decks and the names each prints
DECKS = {
    "blocks": ("model_blocks.sp", ["i1_low", "i1_high", "i2_low", "i2_high", "c1_total", "c2_total", "leak1"]),
    "edges": ("model_edges.sp", ["event_delay", "cal_delay", "end_delay", "ramp_delay", "sample_delay",
                                 "event_v1", "cal_v1", "event_residue"]),
    "comparator": ("model_comparator.sp", ["cmp_delay"]),
    "stretch": ("stretch.sp", ["factor"]),
}


def run_decks(conditions, names, workers=3):
    """{deck: {name: value}} of the named decks, run side by side at the corner."""
    runs = []
    for deck in names:
        title, body = tdcrun.deck_body(ROOT / "benches" / DECKS[deck][0])
        runs.append((conditions.preamble(title) + "\n" + body, deck, conditions.folder))
    logs = tdcrun.simulate_all(runs, workers)
    return {deck: printed(log, DECKS[deck][1], deck) for deck, log in zip(names, logs)}


def trim_law(codes, i2):
    """(base, six bit currents, largest residual over i2) of i2 = base + sum of bit k times its current."""
    codes = np.asarray(codes)
    i2 = np.asarray(i2, dtype=float)
    if codes.shape != (64,) or i2.shape != (64,) or sorted(codes.tolist()) != list(range(64)):
        raise tdcrun.RunError("the trim table does not hold the 64 codes once each")
    if not np.all(np.isfinite(i2)) or np.any(i2 <= 0):
        raise tdcrun.RunError("the trim table holds a current that is not positive")
    design = np.column_stack([np.ones(64)] + [(codes >> bit) & 1 for bit in range(6)])
    weights = np.linalg.lstsq(design, i2, rcond=None)[0]
    residual = np.max(np.abs(design @ weights - i2) / i2)
    return weights[0], weights[1:], residual


def at_reference(low, high):
    """(value at V_REF, fall per volt) of a current measured at the two levels."""
    value, rise = offset_line({LEVELS[0]: low, LEVELS[1]: high})
    return value, -rise


def comparator_figures(conditions):
    """({V1: trip point of C2 against C1}, {V1: (net step of C1, of C2) an evaluation}), in V, at V1 = 0.15
    and 0.31 V, by the comparator bench's own runs on the interpolator's capacitors, so the channel's loads
    and kickback are in them."""
    spec = importlib.util.spec_from_file_location("comparator_bench", ROOT / "benches" / "comparator.py")
    comparator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(comparator)
    vdd, temp = conditions.vdd, conditions.temp
    _, probes, kicks = comparator.run_deck(conditions, comparator.plain_control(vdd, temp), "comparator_block",
                                           f"model: comparator trip points and kickback, {vdd:g} V, {temp:g} C")
    levels = comparator.LEVELS
    trips = comparator.settle(conditions, probes, {name: ("corner", vdd, temp, level) for name, level in levels.items()})
    comparator.resolution(trips)
    steps = {}
    for name in ("low", "high"):
        if name not in kicks:
            raise tdcrun.RunError(f"the comparator's kickback at {name} printed nothing")
        try:
            c1, c2, _ = comparator.kick_per_evaluation(kicks[name])
        except comparator.MeasureError as error:
            raise tdcrun.RunError(f"the comparator's kickback at {name}: {error}") from None
        steps[levels[name]] = (1e-6 * c1, 1e-6 * c2)
    return {levels[name]: 1e-3 * trips[name][0] for name in ("low", "high")}, steps


def offset_line(trips):
    """(value at V_REF, its rise per volt of V1) through a figure at two levels of V1."""
    (v_low, low), (v_high, high) = sorted(trips.items())
    slope = (high - low) / (v_high - v_low)
    return low + slope * (V_REF - v_low), slope


def model_parameters(figures, comparator, base, bit_currents):
    """The model's parameters, named as in model/tdc_model.sv, from the block decks and the trim law."""
    blocks, edges = figures["blocks"], figures["edges"]
    trips, steps = comparator
    i1, g1 = at_reference(blocks["i1_low"], blocks["i1_high"])
    _, g2 = at_reference(blocks["i2_low"], blocks["i2_high"])
    offset, slope = offset_line(trips)
    found = {"I1": i1, "G1": g1, "C1": blocks["c1_total"], "LEAK1": blocks["leak1"], "C2": blocks["c2_total"],
             "I2_BASE": base, "G2": g2, "OFFSET": offset, "OFFSET_SLOPE": slope,
             "CMP_DELAY": figures["comparator"]["cmp_delay"],
             "KICK1": offset_line({level: step[0] for level, step in steps.items()})[0],
             "KICK2": offset_line({level: step[1] for level, step in steps.items()})[0]}
    found.update({f"I2_BIT{bit}": value for bit, value in enumerate(bit_currents)})
    found.update({name.upper(): edges[name] for name in DELAYS})
    found["EVENT_CHARGE"] = edge_charge(found, edges["event_v1"], edges["event_residue"], found["EVENT_DELAY"])
    found["CAL_CHARGE"] = edge_charge(found, edges["cal_v1"], CAL_RESIDUE_NS, found["CAL_DELAY"])
    return found


def charged(i, g, c, t):
    """The model's charge of c from zero by a source of i at V_REF and output conductance g, for t seconds."""
    rate = (i + g * V_REF) / c
    x = g * t / c
    if abs(x) < 1e-6:
        return rate * t * (1 - 0.5 * x)
    return rate * c / g * (1 - math.exp(-x))


def edge_charge(parameters, v1, residue_ns, begin_delay_ns):
    """Charge that a residue's edges leave on C1: the held C1 of the edges deck less what the model's
    source, delays, leakage and one evaluation's kick give."""
    c1 = parameters["C1"]
    charging = (residue_ns + parameters["END_DELAY"] - begin_delay_ns) * 1e-9
    hold = (EDGES_HOLD_NS - parameters["END_DELAY"]) * 1e-9
    expected = (charged(parameters["I1"], parameters["G1"], c1, charging) - parameters["LEAK1"] * hold / c1
                + parameters["KICK1"])
    if not (math.isfinite(v1) and 0 < v1 < 1):
        raise tdcrun.RunError(f"C1 held at {v1} V after a residue")
    return c1 * (v1 - expected)


def run_model(folder, parameters):
    """The model's stretch factor on the stretch deck's sequence, with these parameters."""
    folder = Path(folder)
    lines = ["module corner_parameters;"]
    lines += [f"    defparam model_stretch_tb.model.{name} = {value:.9e};" for name, value in parameters.items()]
    lines += ["endmodule", ""]
    (folder / "corner_parameters.sv").write_text("\n".join(lines))
    build = subprocess.run(["iverilog", "-g2012", "-o", "model_stretch.vvp"] + [str(path) for path in MODEL_SOURCES]
                           + ["corner_parameters.sv"], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise tdcrun.RunError(f"iverilog failed on the model: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "model_stretch.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_stretch.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise tdcrun.RunError(f"the model run failed: {run.stderr.strip()}")
    return printed(run.stdout, ["model_factor", "model_equation_factor", "model_theta_calibration",
                                 "model_count_one", "model_count_two"],
                   "the model run")


def main():
    corner = tdcrun.Conditions()

    # two decks at a time beside the comparator's runs, then the trim deck
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        decks = pool.submit(run_decks, corner, ["stretch", "blocks", "edges", "comparator"], 2)
        comparator = comparator_figures(corner)
        table = tdcrun.trim_currents(corner)
        figures = decks.result()
    base, bit_currents, residual = trim_law(*table)
    parameters = model_parameters(figures, comparator, base, bit_currents)
    codes, i2 = table

    print(f"i1_ua = {1e6 * parameters['I1']:.5f}")
    print(f"c1_pf = {1e12 * parameters['C1']:.5f}")
    print(f"c2_pf = {1e12 * parameters['C2']:.5f}")
    print(f"i2_default_ua = {1e6 * i2[list(codes).index(tdcrun.DEFAULT_CODE)]:.5f}")
    print(f"leak1_pa = {1e12 * parameters['LEAK1']:.3f}")
    print(f"trim_law_residual_pct = {100 * residual:.4f}")
    print(f"offset_mv = {1e3 * parameters['OFFSET']:.4f}")
    print(f"offset_slope_mv_per_v = {1e3 * parameters['OFFSET_SLOPE']:.3f}")
    print(f"kick_c1_uv = {1e6 * parameters['KICK1']:.4f}")
    print(f"kick_c2_uv = {1e6 * parameters['KICK2']:.4f}")
    for name in DELAYS:
        print(f"{name}_ns = {parameters[name.upper()]:.4f}")
    print(f"event_charge_fc = {1e15 * parameters['EVENT_CHARGE']:.4f}")
    print(f"cal_charge_fc = {1e15 * parameters['CAL_CHARGE']:.4f}")

    model = run_model(corner.folder, parameters)
    transistors = figures["stretch"]["factor"]

    print(f"theta_calibration = {model['model_theta_calibration']:.4f}")
    print(f"model_factor = {model['model_factor']:.5f}")
    print(f"transistor_factor = {transistors:.5f}")
    print(f"stretch_error_pct = {100 * (model['model_factor'] / transistors - 1):.4f}")


if __name__ == "__main__":
    tdcrun.run_bench("model", main)
