#!/usr/bin/python3
"""Trip point of the channel's own comparator, with C1 held and C2 swept up through it on a calibration ramp."""

import math
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import drift  # noqa: E402
import tdcrun  # noqa: E402

LEVELS = {"v1_0p1": 0.1, "v1_0p2": 0.2}
# The sweep spans six times the +-5 mV window: a trip further below reads as at or below its
# start, one further above as no trip, and both fail. Each evaluation costs about 3 CPU-s.
BELOW = 0.03
ABOVE = 0.02
STEP = 2e-3
WORKERS = 2

# At the transient's default step limit of 10 ns the tripping edge came one or two periods
# away from the one found at 50 and at 20 ps, which agreed, so steps are held to 50 ps.
MAX_STEP = 50e-12

# one calibration residue, then SYNC held high past the sweep so that the ramp never ends
CALGO = "vcalgo calgoin 0 pwl(0 0 45n 0 45.1n {vddd} 55n {vddd} 55.1n 0)"
SYNC = "vsync  syncin 0 pwl(0 0 55n 0 55.1n {vddd})"
CLEAR = "vclr   clrin 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)"
SYNC_RISE = 55.1e-9


def end_edge():
    return tdcrun.FIRST_EDGE + tdcrun.PERIOD * math.ceil((SYNC_RISE - tdcrun.FIRST_EDGE) / tdcrun.PERIOD)


def sweep_end():
    return end_edge() + tdcrun.PERIOD * round((BELOW + ABOVE) / STEP)


def one_ramp(bench):
    """The channel testbench with its two calibrations replaced by one ramp that lasts the whole sweep."""
    for name, line in (("vcalgo", CALGO), ("vsync", SYNC), ("vclr", CLEAR)):
        pattern = re.compile(rf"(?m)^{name}\s.*$")
        if len(pattern.findall(bench)) != 1:
            raise tdcrun.RunError(f"the channel testbench has no single {name} source")
        bench = pattern.sub(line, bench)
    return bench


def trip_deck(conditions, bench, level, stop):
    empty = drift.empty_wiring(conditions)
    start = level - BELOW
    return "\n".join([
        conditions.preamble(f"trip: comparator with c1 at {level:g} V, {conditions.vdd:g} V, {conditions.temp:g} C"),
        *empty,
        one_ramp(bench),
        f".param code={tdcrun.DEFAULT_CODE}",
        "",
        "* plates held, c2 swept from the end edge on",
        f"vc1 xch.c1 0 {level:.6g}",
        f"vc2 xch.c2 0 pwl(0 {start:.6g} {end_edge():.9g} {start:.6g} {sweep_end():.9g} {level + ABOVE:.6g})",
        "",
        ".save v(xch.c1) v(xch.c2) v(cmp)",
        f".tran 10n {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        *drift.run_to(stop),
        "wrdata trip.txt v(xch.c1) v(xch.c2) v(cmp)",
        ".endc",
    ])


def main():
    began = time.monotonic()
    meas = tdcrun.load_meas()
    channel = drift.with_merged_fingers(tdcrun.Conditions())
    bench = drift.channel_bench()

    # the last evaluation of the sweep has its clock's high half to decide
    release = sweep_end() + tdcrun.PERIOD / 2
    stop = sweep_end() + tdcrun.PERIOD
    runs, places = [], {}
    for name, level in LEVELS.items():
        here = drift.place(channel, f"trip_{name}")
        places[name] = here
        runs.append((trip_deck(here, bench, level, stop), f"trip_{name}", here.folder))
    logs = tdcrun.simulate_all(runs, WORKERS)

    trips = {}
    for (name, here), log in zip(places.items(), logs):
        drift.check_temperature(log, here.temp, f"trip_{name}")
        try:
            t, (c1, c2, cmp) = meas.read_wrdata(here.folder / "trip.txt", 3)
            if t[-1] < stop * (1 - 1e-6):
                raise meas.MeasureError(f"record ends at {t[-1]:.6g} s, before {stop:.6g} s")
            trips[name] = meas.trip_point(t, c1, c2, cmp, end_edge(), release, tdcrun.PERIOD, here.vdd / 2)
        except meas.MeasureError as error:
            raise tdcrun.RunError(f"trip_{name}: {error}") from None

    for name, (trip, index) in trips.items():
        if index == 0:
            print(f"# {name}: CMP rose at the first evaluation, so the trip point lies at or below the sweep's "
                  f"start of {-1000 * BELOW:g} mV")
        print(f"trip_mv_{name} = {1000 * trip:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# total cpu of the bench: {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    tdcrun.run_bench("trip", main)
