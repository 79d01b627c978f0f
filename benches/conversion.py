#!/usr/bin/python3
"""Whole macro with trim and constants held from 1.2 V and 27 C: 37.3 ns, conversion time and wake-up at the corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

LSB = tdcrun.PERIOD / 64
SHORT = 37.3e-9
LONG = 1000.3e-9
RAMP_TIME = 1.42e-6

# Every run powers up with PD high and starts 1 us after PD falls, so each
# conversion is also a wake-up. The 37.3 ns runs have residues near (17.2, 19.9)
# and (19.9, 12.6) ns, and the long run a start residue near 2T.
INTERVALS = {"interval_a": (tdcrun.edge(105) + 2.8e-9, SHORT), "interval_b": (tdcrun.edge(105) + 0.1e-9, SHORT)}
WAKES = {**INTERVALS, "wake_long": (tdcrun.edge(105) + 0.1e-9, LONG)}


def main():
    meas = tdcrun.load_meas()
    corner = tdcrun.Conditions()
    trim = corner.at(1.2, 27.0)

    # trim at the corner's process, 1.2 V and 27 C
    code, k_default, extra, ratios = tdcrun.trim_code(trim, meas)
    print(f"k_default = {k_default:.5f}")
    print(f"code = {code}")
    print(f"# one-period calibrations also at codes {', '.join(str(other) for other in extra)}")

    # constants at 1.2 V and 27 C, conversions at the corner, all at once
    runs = tdcrun.calibration_runs(trim, code, extra, "conversion: calibration at 1.2 V and 27 C")
    for name, (first, interval) in WAKES.items():
        if first - tdcrun.WAKE < 1.0e-6:
            raise tdcrun.RunError(f"{name} starts {1e9 * (first - tdcrun.WAKE):.1f} ns after wake-up, not 1 us")
        runs.append((tdcrun.whole_deck(corner, (code, code), tdcrun.event_stimulus([(first, first + interval)]),
                                       first + interval + RAMP_TIME, f"conversion: {name}"), name))
    records = tdcrun.run_whole_all(corner, runs, workers=3)

    held = tdcrun.held_constants(records, extra, ratios, meas)
    (k1, theta1, width1), (k2, theta2, width2) = held["start"], held["stop"]
    for name, value in (("k_start", k1), ("k_stop", k2), ("theta_start", theta1), ("theta_stop", theta2),
                        ("theta_width_start", width1), ("theta_width_stop", width2)):
        print(f"{name} = {value:.5f}")

    errors, times = {}, []
    for name, (first, interval) in WAKES.items():
        valid_time, coarse, fine_start, fine_stop = tdcrun.conversion(records[name], name)
        measured = meas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2)
        errors[name] = measured - interval / LSB
        times.append(valid_time - (first + interval))
        print(f"# {name}: {1e9 * interval:.1f} ns, coarse {coarse}, fine {fine_start} and {fine_stop}, "
              f"error {errors[name]:.3f} LSB, valid {1e9 * times[-1]:.1f} ns after stop")

    for name in INTERVALS:
        print(f"interval_error_lsb = {errors[name]:.4f}")
    print(f"conversion_time_us = {1e6 * max(times):.4f}")
    print(f"wake_error_lsb = {meas.worst([errors[name] for name in WAKES]):.4f}")

    # VBP, the reference pin, 0.9 us after release against its level at the end of the long run
    record = records["wake_long"]
    settled = record["ibias"][-1]
    print(f"vbp_error_mv = {1e3 * (np.interp(tdcrun.WAKE + 0.9e-6, record.time, record['ibias']) - settled):.3f}")


if __name__ == "__main__":
    tdcrun.run_bench("conversion", main)
