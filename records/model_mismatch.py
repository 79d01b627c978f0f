#!/usr/bin/python3
"""One mismatch sample: the model's block figures of both channels, its production trim and its conversions."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "records"))
import model_records as records  # noqa: E402
import tdcrun  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

DECK = ROOT / "records" / "model_mismatch.sp"
LAW_CODES = (0, 1, 2, 4, 8, 16, 32)
CHECK_CODE = 63
PHASES = 200
INTERVALS = 32
RANGE_PHASES = 4
SEED = 1

CHANNEL_FIGURES = ["i1_low", "i1_high", "i2_low", "i2_high", "c1_total", "c2_total", "leak1", "offset", "cmp_delay"]


def figure_names():
    names = [f"{name}_{channel}" for channel in records.CHANNELS for name in CHANNEL_FIGURES]
    names += [f"i2_{channel}_code_{code}" for channel in records.CHANNELS for code in LAW_CODES + (CHECK_CODE,)]
    return names


def channel_parameters(figures, channel):
    """The model's channel parameters from one channel's figures of the deck.

    The deck holds single-bit codes, so the trim law's base and bits follow directly; code 63
    checks it. The offset is read at V_REF alone, so OFFSET_SLOPE keeps its default.
    """
    current = {code: figures[f"i2_{channel}_code_{code}"] for code in LAW_CODES + (CHECK_CODE,)}
    if any(not value > 0 for value in current.values()):
        raise records.MeasureError(f"{channel} channel: a ramp current is not positive")
    base = current[0]
    bits = [current[1 << bit] - base for bit in range(6)]
    law_residual = (base + sum(bits)) / current[CHECK_CODE] - 1

    i1, g1 = model_bench.at_reference(figures[f"i1_low_{channel}"], figures[f"i1_high_{channel}"])
    _, g2 = model_bench.at_reference(figures[f"i2_low_{channel}"], figures[f"i2_high_{channel}"])
    parameters = {"I1": i1, "G1": g1, "C1": figures[f"c1_total_{channel}"], "LEAK1": figures[f"leak1_{channel}"],
                  "C2": figures[f"c2_total_{channel}"], "I2_BASE": base, "G2": g2,
                  "OFFSET": figures[f"offset_{channel}"], "CMP_DELAY": figures[f"cmp_delay_{channel}"]}
    parameters.update({name: value for name, value in zip(records.BIT_NAMES, bits)})
    return parameters, law_residual


def stretch(parameters, code):
    """K of the model's equation at a trim code."""
    codes, i2 = records.trim_law(parameters)
    return parameters["C2"] / parameters["C1"] * parameters["I1"] / i2[code]


def fitted_codes(model, laws, target=records.TARGET):
    """Each channel's code from its counts at every trim code, fitted to the trim law."""
    calibrations, _, _ = model.run(calibrations=[(code, code) for code in range(records.tdcmeas.TRIM_CODES)])
    chosen = {}
    for column, channel in enumerate(records.CHANNELS):
        codes, i2 = laws[channel]
        ratios = records.tdcmeas.stretch_ratios(codes, i2, records.tdcmeas.DEFAULT_CODE, list(codes))
        counts = [(row[2 + column], row[4 + column]) for row in calibrations]
        k_default = records.fit_stretch(counts, ratios)
        chosen[channel] = records.tdcmeas.pick_code(k_default, codes, i2, target)[0]
    return chosen


def main():
    conditions = tdcrun.Conditions()
    folder = Path(conditions.folder)
    title, body = tdcrun.deck_body(DECK)
    log = tdcrun.simulate(conditions.preamble(title) + "\n" + body, "blocks", folder)
    figures = model_bench.printed(log, figure_names(), "blocks")

    parameters, laws = {}, {}
    for channel in records.CHANNELS:
        parameters[channel], residual = channel_parameters(figures, channel)
        laws[channel] = records.trim_law(parameters[channel])
        print(f"trim_law_residual_pct_{channel} = {100 * residual:.4f}")
        print(f"offset_mv_{channel} = {1e3 * parameters[channel]['OFFSET']:.3f}")
        print(f"k_untrimmed_{channel} = {stretch(parameters[channel], records.tdcmeas.DEFAULT_CODE):.4f}")

    # the conversion bench's trim: K from one calibration at the default code
    model = records.Model(folder, "sample", records.defparam_text({}, parameters), SEED)
    chosen, held, _ = records.production_trim(model, laws)
    for channel in records.CHANNELS:
        k_model = stretch(parameters[channel], chosen[channel])
        print(f"code_{channel} = {chosen[channel]}")
        print(f"k_trimmed_pct_{channel} = {100 * (k_model / records.TARGET - 1):.4f}")
        print(f"k_held_error_pct_{channel} = {100 * (held[channel][0] / k_model - 1):.4f}")
        print(f"theta_{channel} = {held[channel][1]:.4f}")

    # the same counts taken at every code
    fitted = fitted_codes(model, laws)
    for channel in records.CHANNELS:
        print(f"code_fit_{channel} = {fitted[channel]}")
        print(f"k_fit_pct_{channel} = {100 * (stretch(parameters[channel], fitted[channel]) / records.TARGET - 1):.4f}")

    # conversions with the constants held
    interval = [(phase, records.INTERVAL_NS) for phase in records.phase_grid(PHASES)]
    spread = records.range_conversions(INTERVALS, RANGE_PHASES)
    _, rows, _ = model.run(conversions=interval + spread, codes=(chosen["start"], chosen["stop"]))
    errors = records.interval_errors(rows, held)
    worst, _, rms, _ = records.statistics(errors[:len(interval)])
    print(f"interval_error_lsb = {worst:.4f}")
    print(f"interval_rms_lsb = {rms:.4f}")
    print(f"range_error_lsb = {records.statistics(errors[len(interval):])[0]:.4f}")
    np.savetxt(folder / "interval_errors.txt", np.array(errors), fmt="%.5f")


if __name__ == "__main__":
    tdcrun.run_bench("mismatch", main)
