#!/usr/bin/python3
"""Whole macro from power-up: a calibration 140 ns after PD falls, then one more 1 us after a power-down of 1 us."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

SLEEP = 2.7e-6
SLEEP_TIME = 1.0e-6
AGAIN = SLEEP + SLEEP_TIME + 1.0e-6


def stimulus():
    first = tdcrun.calibration_stimulus()
    second = tdcrun.calibration_stimulus(AGAIN)
    return {"rst_n": first["rst_n"],
            "pd": first["pd"] + [(SLEEP, 1), (SLEEP + SLEEP_TIME, 0)],
            "cal0": first["cal0"] + second["cal0"],
            "cal1": first["cal1"] + second["cal1"]}


def main():
    meas = tdcrun.load_meas()
    here = tdcrun.Conditions()
    _, _, chosen = tdcrun.production_trim(here, meas)
    codes = (chosen["start"][0], chosen["stop"][0])
    print(f"code_start = {codes[0]}")
    print(f"code_stop = {codes[1]}")

    deck = tdcrun.whole_deck(here, codes, stimulus(), AGAIN + tdcrun.CALIBRATION_TIME,
                             "settling: calibration at power-up and after a power-down")
    record = tdcrun.run_whole_all(here, [(deck, "settling")], workers=1)["settling"]

    first = tdcrun.ramp_stretch(record, meas)
    second = tdcrun.ramp_stretch(record, meas, after=AGAIN)
    counts = tdcrun.calibration_counts(record, "settling"), tdcrun.calibration_counts(record, "settling", after=AGAIN)
    for channel in tdcrun.CHANNELS:
        k_first, k_second = first[channel], second[channel]
        print(f"# {channel}: K {k_first:.4f} at power-up, {k_second:.4f} after power-down, "
              f"counts {counts[0][channel]} and {counts[1][channel]}")
        print(f"k_repeat_pct_{channel} = {100 * (k_second / k_first - 1):.4f}")

    # top of the trim ladder 1 us after PD falls, against its level just before power-down
    n5 = record["xcore.xstart.xrs.n5"]
    before = np.interp(SLEEP - 10e-9, record.time, n5)
    awake = np.interp(SLEEP + SLEEP_TIME + 1.0e-6, record.time, n5)
    print(f"n5_wake_pct = {100 * (awake / before - 1):.4f}")


if __name__ == "__main__":
    tdcrun.run_bench("settling", main)
