#!/usr/bin/python3
"""Whole macro at one corner: trim and calibrate there, then convert 4.1 ns and 1100.3 ns."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

LSB = tdcrun.PERIOD / 64
# start phases 2.8 ns and 7.3 ns after an edge, so the residues differ
CONVERSIONS = {"short": (tdcrun.edge(20) + 2.8e-9, 4.1e-9), "long": (tdcrun.edge(20) + 7.3e-9, 1100.3e-9)}
RAMP_TIME = 1.42e-6


def main():
    meas = tdcrun.load_meas()
    here = tdcrun.Conditions()
    code, k_default = tdcrun.trim_code(here, meas)
    chosen = (code, code)
    print(f"k_default = {k_default:.5f}")
    print(f"code = {code}")

    # calibration and both conversions at the chosen codes, each from power-up
    runs = [(tdcrun.whole_deck(here, chosen, tdcrun.calibration_stimulus(), tdcrun.CALIBRATION_TIME,
                               "function: calibration at the chosen codes"), "calibration")]
    for name, (first, interval) in CONVERSIONS.items():
        runs.append((tdcrun.whole_deck(here, chosen, tdcrun.event_stimulus([(first, first + interval)]),
                                       first + interval + RAMP_TIME, f"function: {1e9 * interval:.1f} ns"), name))
    records = tdcrun.run_whole_all(here, runs)

    _, held = tdcrun.constants(records["calibration"], meas)
    (k1, theta1), (k2, theta2) = held["start"], held["stop"]
    print(f"k_start = {k1:.5f}")
    print(f"k_stop = {k2:.5f}")
    print(f"theta_start = {theta1:.4f}")
    print(f"theta_stop = {theta2:.4f}")

    for name, (first, interval) in CONVERSIONS.items():
        results = records[name].results()
        if len(results) != 1:
            raise tdcrun.RunError(f"the {name} conversion gave {len(results)} results, not one: {results}")
        _, overflow, coarse, fine_start, fine_stop = results[0]
        if overflow:
            raise tdcrun.RunError(f"the {name} conversion raised overflow")
        measured = meas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2)
        print(f"# {1e9 * interval:.1f} ns: coarse {coarse}, fine {fine_start} and {fine_stop}, {measured:.2f} LSB")
        print(f"error_lsb = {measured - interval / LSB:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (tdcrun.RunError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
