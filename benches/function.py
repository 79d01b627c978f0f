#!/usr/bin/python3
"""Whole circuit at one corner: trim and calibrate there, then convert 4.1 ns and 10,187.3 ns."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

INTERVALS = (4.1e-9, 10187.3e-9)
LSB = tdcrun.PERIOD / 64


def main():
    meas = tdcrun.load_meas()
    here = tdcrun.Conditions()
    codes, i2 = tdcrun.trim_currents(here)

    # stretch factors at the default code
    stimulus = tdcrun.calibration_stimulus(100e-9)
    deck = tdcrun.whole_deck(here, (28, 28), stimulus, tdcrun.CALIBRATION_TIME, "function: calibration at the default code")
    tdcrun.simulate(deck, "default_code", here.folder)
    _, found = tdcrun.constants(tdcrun.Record(here.folder / "record.txt"), meas)
    chosen = [meas.pick_code(found[channel][0], codes, i2)[0] for channel in ("start", "stop")]
    for channel, code in zip(("start", "stop"), chosen):
        print(f"k_default_{channel} = {found[channel][0]:.5f}")
        print(f"code_{channel} = {code}")

    # calibrate at the chosen codes, then measure in the same run
    begin = tdcrun.CALIBRATION_TIME + 100e-9
    events = []
    start = begin + 7.3e-9
    for interval in INTERVALS:
        events.append((start, start + interval))
        start = start + interval + 1.6e-6 + 3.1e-9
    stimulus["start"] = [step for first, _ in events for step in ((first, 1), (first + 20e-9, 0))]
    stimulus["stop"] = [step for first, last in events for step in ((last, 1), (last + 20e-9, 0))]
    deck = tdcrun.whole_deck(here, chosen, stimulus, start, "function: calibration and conversions at the chosen codes")
    tdcrun.simulate(deck, "conversions", here.folder, minutes=80)
    record = tdcrun.Record(here.folder / "record.txt")
    calibrations, held = tdcrun.constants(record, meas)
    (k1, theta1), (k2, theta2) = held["start"], held["stop"]
    print(f"k_start = {k1:.5f}")
    print(f"k_stop = {k2:.5f}")
    print(f"theta_start = {theta1:.4f}")
    print(f"theta_stop = {theta2:.4f}")

    results = [result for result in record.results() if result[0] > begin]
    if len(results) != len(INTERVALS):
        raise tdcrun.RunError(f"{len(results)} conversions gave a result, not {len(INTERVALS)}: {results}")
    for (first, last), (_, overflow, coarse, fine_start, fine_stop) in zip(events, results):
        if overflow:
            raise tdcrun.RunError(f"the interval {last - first:.4g} s raised overflow")
        measured = meas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2)
        print(f"# {1e9 * (last - first):.1f} ns: coarse {coarse}, fine {fine_start} and {fine_stop}, {measured:.2f} LSB")
        print(f"error_lsb = {measured - (last - first) / LSB:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (tdcrun.RunError, ValueError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
