#!/usr/bin/python3
"""Whole macro at one corner: trim and calibrate there, then convert 4.1 ns and 300.3 ns."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

LSB = tdcrun.PERIOD / 64
# start phases 2.8 ns and 7.3 ns after an edge, so the residues differ
CONVERSIONS = {"short": (tdcrun.edge(20) + 2.8e-9, 4.1e-9), "long": (tdcrun.edge(20) + 7.3e-9, 300.3e-9)}
RAMP_TIME = 1.42e-6


def main():
    meas = tdcrun.load_meas()
    here = tdcrun.Conditions()
    code, k_default, _, _ = tdcrun.trim_code(here, meas)
    print(f"k_default = {k_default:.5f}")
    print(f"code = {code}")

    # Calibration at the chosen code alone, so theta is bracketed by two counts.
    # The conversion bench adds the one-period calibrations that narrow it.
    runs = tdcrun.calibration_runs(here, code, (), "function: calibration")
    for name, (first, interval) in CONVERSIONS.items():
        runs.append((tdcrun.whole_deck(here, (code, code), tdcrun.event_stimulus([(first, first + interval)]),
                                       first + interval + RAMP_TIME, f"function: {1e9 * interval:.1f} ns"), name))
    records = tdcrun.run_whole_all(here, runs)

    held = tdcrun.held_constants(records, (), (), meas)
    (k1, theta1, width1), (k2, theta2, width2) = held["start"], held["stop"]
    for name, value in (("k_start", k1), ("k_stop", k2), ("theta_start", theta1), ("theta_stop", theta2),
                        ("theta_width_start", width1), ("theta_width_stop", width2)):
        print(f"{name} = {value:.5f}")

    for name, (first, interval) in CONVERSIONS.items():
        _, coarse, fine_start, fine_stop = tdcrun.conversion(records[name], name)
        measured = meas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2)
        print(f"# {1e9 * interval:.1f} ns: coarse {coarse}, fine {fine_start} and {fine_stop}, {measured:.2f} LSB")
        print(f"error_lsb = {measured - interval / LSB:.4f}")


if __name__ == "__main__":
    tdcrun.run_bench("function", main)
