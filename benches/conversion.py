#!/usr/bin/python3
"""Whole circuit with trim and constants held from 1.2 V and 27 C: 37.3 ns, conversion time and wake-up at the corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

LSB = tdcrun.PERIOD / 64
SHORT = 37.3e-9
LONG = 5000.3e-9


def edge(index):
    return tdcrun.FIRST_EDGE + index * tdcrun.PERIOD


def main():
    meas = tdcrun.load_meas()
    corner = tdcrun.Conditions()
    trim = corner.at(1.2, 27.0)

    # trim and constants at 1.2 V and 27 C
    codes, i2 = tdcrun.trim_currents(trim)
    stimulus = tdcrun.calibration_stimulus(100e-9)
    deck = tdcrun.whole_deck(trim, (28, 28), stimulus, tdcrun.CALIBRATION_TIME, "conversion: calibration at the default code")
    tdcrun.simulate(deck, "default_code", trim.folder)
    _, found = tdcrun.constants(tdcrun.Record(trim.folder / "record.txt"), meas)
    chosen = [meas.pick_code(found[channel][0], codes, i2)[0] for channel in ("start", "stop")]
    deck = tdcrun.whole_deck(trim, chosen, stimulus, tdcrun.CALIBRATION_TIME, "conversion: calibration at the chosen codes")
    tdcrun.simulate(deck, "chosen_code", trim.folder)
    _, held = tdcrun.constants(tdcrun.Record(trim.folder / "record.txt"), meas)
    (k1, theta1), (k2, theta2) = held["start"], held["stop"]
    print(f"code_start = {chosen[0]}")
    print(f"code_stop = {chosen[1]}")
    print(f"k_start = {k1:.5f}")
    print(f"k_stop = {k2:.5f}")

    # residues near (17.2, 19.9) and (19.9, 12.6) ns, then power-down and a long interval that starts 1 us after wake-up
    release = 4.0e-6
    events = [(edge(30) - 7.2e-9, edge(30) - 7.2e-9 + SHORT), (edge(200) + 0.1e-9, edge(200) + 0.1e-9 + SHORT),
              (edge(500) + 0.1e-9, edge(500) + 0.1e-9 + LONG)]
    stimulus = {"rst_n": [(40e-9, 1)], "pd": [(3.5e-6, 1), (release, 0)],
                "start": [step for first, _ in events for step in ((first, 1), (first + 20e-9, 0))],
                "stop": [step for _, last in events for step in ((last, 1), (last + 20e-9, 0))]}
    stop_time = events[-1][1] + 1.5e-6
    deck = tdcrun.whole_deck(corner, chosen, stimulus, stop_time, "conversion: held constants at the corner")
    tdcrun.simulate(deck, "conversions", corner.folder, minutes=80)
    record = tdcrun.Record(corner.folder / "record.txt")
    results = record.results()
    if len(results) != len(events):
        raise tdcrun.RunError(f"{len(results)} conversions gave a result, not {len(events)}: {results}")

    errors, times = [], []
    for (first, last), (valid_time, overflow, coarse, fine_start, fine_stop) in zip(events, results):
        if overflow:
            raise tdcrun.RunError(f"the interval {last - first:.4g} s raised overflow")
        measured = meas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2)
        errors.append(measured - (last - first) / LSB)
        times.append(valid_time - last)
        print(f"# {1e9 * (last - first):.1f} ns: coarse {coarse}, fine {fine_start} and {fine_stop}, error {errors[-1]:.3f} LSB")
    for error in errors[:2]:
        print(f"interval_error_lsb = {error:.4f}")
    print(f"conversion_time_us = {1e6 * max(times):.4f}")
    print(f"wake_error_lsb = {errors[2]:.4f}")
    vbp = record["xcore.vbp"]
    settled = np.interp(3.4e-6, record.time, vbp)
    print(f"vbp_error_mv = {1e3 * (np.interp(release + 0.9e-6, record.time, vbp) - settled):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (tdcrun.RunError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
