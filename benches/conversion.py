#!/usr/bin/python3
"""Whole macro: production trim at 1.2 V and 27 C from counts alone, then conversions at the corner with it held."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

LSB = tdcrun.PERIOD / 64
TARGET = 64.0
CHANNELS = tdcrun.CHANNELS
WAKE_LIMIT = 1.0e-6
WAKE_PHASE = 2.8e-9
# the last edge that puts the wake run's start within the wake-up limit of PD falling
AWAKE = tdcrun.edge(int((tdcrun.WAKE + WAKE_LIMIT - WAKE_PHASE - tdcrun.edge(0)) / tdcrun.PERIOD))
EARLY = tdcrun.edge(14)

# Conversions at the corner, a run each, as (start, interval, row). Every run powers up with PD
# high. The wake run starts as late as the wake-up limit allows, within 1 us of PD falling; the
# others start 132 ns after it, once the logic has armed. The 37.3 ns pairs have residues near
# (17.2, 19.9) and (19.9, 12.6) ns, the first the longest stop residue; the 4.1 ns pair falls in one period, and the 1000.3 ns pair keeps the stop
# channel armed for 1.1 us.
RUNS = {
    "wake": [(AWAKE + WAKE_PHASE, 37.3e-9, "interval")],
    "interval_b": [(EARLY + 0.1e-9, 37.3e-9, "interval")],
    "short": [(EARLY + 2.8e-9, 4.1e-9, "function")],
    "long": [(EARLY + 7.3e-9, 1000.3e-9, "function")],
}
WAKE_RUNS = ("wake",)


def main():
    meas = tdcrun.load_meas()
    corner = tdcrun.Conditions()
    trim = corner.at(1.2, 27.0)
    for name in WAKE_RUNS:
        after = RUNS[name][0][0] - tdcrun.WAKE
        if not 0 < after <= WAKE_LIMIT:
            raise tdcrun.RunError(f"{name} starts {1e9 * after:.1f} ns after PD falls, not within 1 us")
        print(f"wake_start_ns = {1e9 * after:.1f}")

    codes, i2, trimmed = tdcrun.production_trim(trim, meas, TARGET)
    chosen = {channel: trimmed[channel][0] for channel in CHANNELS}
    longest = max(k for _, k in trimmed.values()) + 2
    for channel in CHANNELS:
        print(f"code_{channel} = {chosen[channel]}")

    # calibrations at the chosen codes and their neighbours at 1.2 V and 27 C, conversions at the corner
    neighbours = {channel: meas.neighbour_codes(chosen[channel]) for channel in CHANNELS}
    runs = []
    for index, pair in enumerate(zip(neighbours["start"], neighbours["stop"])):
        runs.append((tdcrun.calibration_deck(trim, pair, f"conversion: calibration at codes {pair[0]} and {pair[1]}",
                                             tdcrun.calibration_end(longest)), f"calibration_{index}"))
    for name, events in RUNS.items():
        stimulus = tdcrun.event_stimulus([(first, first + interval) for first, interval, _ in events])
        last = events[-1][0] + events[-1][1]
        runs.append((tdcrun.whole_deck(corner, (chosen["start"], chosen["stop"]), stimulus,
                                       tdcrun.conversion_end(events[-1][0], last, longest), f"conversion: {name}"), name))
    # The conversions need only the trim codes, so every run starts at once and the chain after
    # the trim is one run long.
    records = tdcrun.run_whole_all(corner, runs, workers=len(runs))

    # held constants from the counts alone
    held = {}
    for channel in CHANNELS:
        # the neighbours' ratios from the trim law, as a tester has them; the dc table's beside them as a record
        ratios = meas.law_ratios(chosen[channel], neighbours[channel])
        table_ratios = meas.stretch_ratios(codes, i2, chosen[channel], neighbours[channel])
        points = []
        for index, ratio in enumerate(ratios):
            one, two = tdcrun.calibration_counts(records[f"calibration_{index}"], f"calibration_{index}")[channel]
            points += [(one, ratio, 1), (two, ratio, 2)]
        held[channel] = meas.constants_from_counts(points)
        k, theta, span_one, span_two = held[channel]
        print(f"k_{channel} = {k:.5f}")
        print(f"theta_{channel} = {theta:.5f}")
        print(f"span_one_period_{channel} = {span_one:.4f}")
        print(f"span_two_periods_{channel} = {span_two:.4f}")

        # K from the ramps beside K from the counts, at each calibrated code; a record, never a held constant
        for index, (code, ratio) in enumerate(zip(neighbours[channel], ratios)):
            k_ramps = tdcrun.ramp_stretch(records[f"calibration_{index}"], meas)[channel]
            print(f"# {channel} at code {code}: K {k * ratio:.4f} from counts, {k_ramps:.4f} from ramps, "
                  f"{100 * (k * ratio / k_ramps - 1):+.3f} %, ratio {ratio:.5f} from the law, "
                  f"{table_ratios[index]:.5f} from the dc table")
            if code == chosen[channel]:
                print(f"k_ramps_{channel} = {k_ramps:.5f}")
                print(f"k_counts_error_pct_{channel} = {100 * (k / k_ramps - 1):.4f}")

    (k1, theta1, _, _), (k2, theta2, _, _) = held["start"], held["stop"]
    errors, wakes, times = {"interval": [], "function": []}, [], []
    for name, events in RUNS.items():
        for index, ((first, interval, row), (valid_time, coarse, fine_start, fine_stop)) in enumerate(
                zip(events, tdcrun.conversions(records[name], name, len(events)))):
            error = meas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2) - interval / LSB
            errors[row].append(error)
            if name in WAKE_RUNS and index == 0:
                wakes.append(error)
            times.append(valid_time - (first + interval))
            print(f"# {name}: {1e9 * interval:.1f} ns, coarse {coarse}, fine {fine_start} and {fine_stop}, "
                  f"error {error:.3f} LSB, valid {1e9 * times[-1]:.1f} ns after stop")

    for error in errors["interval"]:
        print(f"interval_error_lsb = {error:.4f}")
    for error in errors["function"]:
        print(f"function_error_lsb = {error:.4f}")
    print(f"conversion_time_us = {1e6 * max(times):.4f}")
    print(f"wake_error_lsb = {meas.worst(wakes):.4f}")

    # VBP, the reference pin, 0.9 us after release against its level at the end of the wake run
    record = records["wake"]
    settled = record["ibias"][-1]
    print(f"vbp_error_mv = {1e3 * (np.interp(tdcrun.WAKE + 0.9e-6, record.time, record['ibias']) - settled):.3f}")


if __name__ == "__main__":
    tdcrun.run_bench("conversion", main)
