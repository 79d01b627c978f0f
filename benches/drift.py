#!/usr/bin/python3
"""Trimmed stretch factor of one channel over supply and temperature, with trim and reference held from 1.2 V and 27 C."""

import concurrent.futures
import os
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tdcrun  # noqa: E402

NOMINAL = "1p2_27"
POINTS = {NOMINAL: (1.2, 27.0), "1p08_m40": (1.08, -40.0), "1p08_85": (1.08, 85.0),
          "1p32_m40": (1.32, -40.0), "1p32_85": (1.32, 85.0)}

HOLD_LEVEL = 0.31
# the five runs at the held code go side by side, so the bench's chain is two channel runs long
WORKERS = 5


def place(conditions, name):
    here = conditions.at(conditions.vdd, conditions.temp)
    here.folder = Path(conditions.folder) / name
    here.folder.mkdir(parents=True, exist_ok=True)
    return here


def check_temperature(log, temp, name):
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise tdcrun.RunError(f"{name}: ran at TEMP {found}, not {temp:g}")


def channel_bench():
    return (tdcrun.ROOT / "benches" / "channel_tb.sp").read_text().replace("$ROOT", str(tdcrun.ROOT))


def extracted(conditions):
    """True when the corner's netlist holds the drawn channel, with its own wiring."""
    return re.search(r"(?im)^\.subckt\s+tdc_channel\s", Path(conditions.netlist).read_text()) is not None


# the extracted channel carries its wiring, so the schematic's estimate is left empty; ngspice
# keeps this first definition of the subcircuit
EMPTY_WIRING = [".subckt tdc_channel_wiring c1 c2 chg chgb rst1 ramp rampb ckc xi1 si1 sum vbp vbc vss",
                ".ends tdc_channel_wiring"]


def empty_wiring(conditions):
    return EMPTY_WIRING if extracted(conditions) else []


def run_to(stop):
    """Control lines that run the transient on one thread and quit with an error unless it reached stop."""
    return ["set num_threads=1",
            "run",
            "let reached = time[length(time) - 1]",
            f"if reached < {stop * (1 - 1e-6):.9g}",
            "  echo error: transient stopped at $&reached s",
            "  quit 1",
            "end"]


def channel_deck(conditions, bench, code, stop):
    empty = empty_wiring(conditions)
    return "\n".join([
        conditions.preamble(f"drift: channel at code {code}, {conditions.vdd:g} V, {conditions.temp:g} C"),
        *empty,
        bench,
        f".param code={code}",
        ".save v(xch.c1) v(xch.c2) v(cmp)",
        "* The comparator's evaluations must leave the held C1 its charge. At reltol 1e-3 the",
        "* solver took 2 to 10 uV from it each period, which moved the drift by up to 0.9 %.",
        "* At 1e-4 the run at ff, 1.32 V and -40 C stopped with timestep too small at C2.",
        ".option reltol=2e-4",
        f".tran 10n {stop:.6g}",
        ".control",
        *run_to(stop),
        "wrdata decisions.txt v(cmp)",
        "* c2 - c1 once a period, in the comparator's reset half",
        "linearize v(xch.c2) v(xch.c1)",
        "wrdata ramps.txt v(xch.c2) v(xch.c1)",
        ".endc",
    ])


def stretch(meas, conditions, bench, code, name):
    ends, releases = meas.calibration_windows(bench, tdcrun.FIRST_EDGE, tdcrun.PERIOD)
    stop = releases[-1] + tdcrun.PERIOD
    here = place(conditions, name)
    log = tdcrun.simulate(channel_deck(here, bench, code, stop), name, here.folder)
    check_temperature(log, here.temp, name)
    try:
        t, diff = meas.read_ramps(here.folder / "ramps.txt", tdcrun.PERIOD, stop)
        return meas.calibration_stretch(t, diff, ends, releases, tdcrun.PERIOD)
    except meas.MeasureError as error:
        raise tdcrun.RunError(f"{name}: {error}") from None


def decision_counts(meas, conditions, bench, name):
    """The channel's own fine counts on both calibration ramps of a finished stretch run, and K from them."""
    ends, releases = meas.calibration_windows(bench, tdcrun.FIRST_EDGE, tdcrun.PERIOD)
    record = Path(conditions.folder) / name / "decisions.txt"
    try:
        t, (cmp,) = meas.read_wrdata(record, 1)
        counts = [meas.decision_count(t, cmp, end, release, tdcrun.PERIOD, conditions.vdd / 2)
                  for end, release in zip(ends, releases)]
        k = meas.constants_from_counts([(counts[0], 1.0, 1), (counts[1], 1.0, 2)])[0]
    except meas.MeasureError as error:
        raise tdcrun.RunError(f"{name}: {error}") from None
    return counts, k


MOS = re.compile(r"(?i)sg13_(lv|hv)_[np]mos")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
AREAS = ("ad", "as", "pd", "ps")


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munpfa]?)", word.lower())
    if not match:
        raise tdcrun.RunError(f"{word} is not a number")
    return float(match[1]) * SCALE[match[2]]


def merge_fingers(netlist):
    """The netlist with each set of parallel MOS fingers of one size written as one device of m copies.

    Magic writes every finger as a device of its own, and the 127 I1 and 126 cascode fingers
    then take half of a run's time. A merged device carries the mean of its fingers' junction
    areas and perimeters, each on the node where it lies, so the sum is kept.
    """
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    groups, order = {}, []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or not MOS.fullmatch(words[5]):
            order.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise tdcrun.RunError(f"device parameter {word} has no value: {line}")
            params[key.lower()] = value
        if "m" in params:
            raise tdcrun.RunError(f"device already has m: {line}")
        size = tuple(sorted((key, value) for key, value in params.items() if key not in AREAS))
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), size)
        if key not in groups:
            groups[key] = {"line": words[:6], "size": size, "count": 0, **{area: 0.0 for area in AREAS}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        areas = {area: spice_number(params.get(area, "0")) for area in AREAS}
        if drain != group["line"][1]:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        for area in AREAS:
            group[area] += areas[area]

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        count = group["count"]
        words = group["line"] + [f"{area}={group[area] / count:.9g}" for area in AREAS]
        words += [f"{key}={value}" for key, value in group["size"]]
        if count > 1:
            words.append(f"m={count}")
        merged.append(" ".join(words))
    return "\n".join(merged) + "\n"


def with_merged_fingers(conditions):
    """Conditions whose channel netlist has its parallel fingers merged, for the extracted channel without mismatch.

    Copies made with m share one mismatch draw, so a sample keeps the fingers apart.
    """
    if not extracted(conditions) or os.environ.get("SIGNOFF_SEED"):
        return conditions
    merged = Path(conditions.folder) / "channel_merged.spice"
    merged.write_text(merge_fingers(Path(conditions.netlist).read_text()))
    other = conditions.at(conditions.vdd, conditions.temp)
    other.netlist = merged
    return other


# leakage deck wiring by port name, so a reordered subcircuit cannot be miswired
BIAS = {"VBP": "vbp", "VBC": "vbc", "VDD": "vdda", "VSS": "0"}
INTERPOLATOR = {"VBP": "vbp", "VBC": "vbc", "CHG": "chg", "CHGB": "chgb", "RST1": "rst1", "RST2": "rst2",
                "C1": "c1", "C2": "c2", "VDD": "vdda", "VSS": "0"}
COMPARATOR = {"INP": "c2", "INN": "c1", "CK": "ckc", "RN": "rn", "PD": "0", "VBP": "vbp", "OUT": "cmp", "VDD": "vdda", "VSS": "0"}


def instance(name, cell, netlist, nodes):
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise tdcrun.RunError(f"{cell} is not in the netlist")
    ports = [word for word in match[1].split() if "=" not in word]
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown or not ports:
        raise tdcrun.RunError(f"{cell} has ports {unknown or ports} that the leakage deck does not wire")
    return f"{name} {' '.join(nodes[port.upper()] for port in ports)} {cell}"


LEAF_CELLS = ("tdc_bias", "tdc_interpolator", "tdc_comparator")


def leakage_deck(conditions):
    # A configuration of the drawn channel lists no leaf cells, so the schematic's
    # follow the corner's netlist, and ngspice keeps the first definition of each.
    title = f"drift: leakage into c1 and c2, {conditions.vdd:g} V, {conditions.temp:g} C"
    leaves = [tdcrun.ROOT / "circuits" / f"{cell}.spice" for cell in LEAF_CELLS]
    netlist = "\n".join([Path(conditions.netlist).read_text()] + [leaf.read_text() for leaf in leaves])
    return conditions.preamble(title) + "\n" + "\n".join(f'.include "{leaf}"' for leaf in leaves) + f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p
{instance("xbias", "tdc_bias", netlist, BIAS)}
{instance("xint", "tdc_interpolator", netlist, INTERPOLATOR)}
{instance("xcmp", "tdc_comparator", netlist, COMPARATOR)}
xbcmp cmpout cmp vddd 0 sg13g2_buf_2

* i1 in its dump, both resets off, comparator idle in reset
xbchg chg 0 vddd 0 sg13g2_buf_2
xbchgb chgb vddd vddd 0 sg13g2_buf_2
xbrst1 rst1 0 vddd 0 sg13g2_buf_2
xbrst2 rst2 0 vddd 0 sg13g2_buf_2
xbckc ckc 0 vddd 0 sg13g2_buf_2
xbrn rn vddd vddd 0 sg13g2_buf_2

* plates held above the top of c1's range (0.25 V); a current into a plate reads positive
vc1 c1 0 {HOLD_LEVEL}
vc2 c2 0 {HOLD_LEVEL}
.control
set num_threads=1
op
let leak_c1 = i(vc1)
let leak_c2 = i(vc2)
let supply = v(vdda)
print leak_c1
print leak_c2
print supply
.endc"""


def leakage(meas, conditions, name):
    here = place(conditions, f"leak_{name}")
    log = tdcrun.simulate(leakage_deck(here), f"leak_{name}", here.folder)
    check_temperature(log, here.temp, name)
    try:
        supply = meas.read_figures(log, ["supply"])["supply"]
        leak = meas.leakage_na(log)
    except meas.MeasureError as error:
        raise tdcrun.RunError(f"leak_{name}: {error}") from None
    if abs(supply - here.vdd) > 1e-6:
        raise tdcrun.RunError(f"leak_{name}: supply is {supply:g} V, not {here.vdd:g} V")
    return leak


def main():
    began = time.monotonic()
    meas = tdcrun.load_meas()
    corner = tdcrun.Conditions()
    at = {name: corner.at(*point) for name, point in POINTS.items()}
    channel = with_merged_fingers(corner)
    channel_at = {name: channel.at(*point) for name, point in POINTS.items()}
    bench = channel_bench()

    # testbench timing checked before any run
    meas.calibration_windows(bench, tdcrun.FIRST_EDGE, tdcrun.PERIOD)

    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        # trim at the corner's process, 1.2 V and 27 C
        trim = pool.submit(tdcrun.trim_currents, place(at[NOMINAL], "trim"))
        default = pool.submit(stretch, meas, channel_at[NOMINAL], bench, tdcrun.DEFAULT_CODE, "k_default")
        leaks = {name: pool.submit(leakage, meas, at[name], name) for name in POINTS}
        codes, i2 = trim.result()
        k_default = default.result()
        (n_one, n_two), k_counts = decision_counts(meas, channel_at[NOMINAL], bench, "k_default")
        code, k_predicted = meas.pick_code(k_default, codes, i2)

        # chosen code held at every point
        runs = {name: pool.submit(stretch, meas, channel_at[name], bench, code, f"k_{name}") for name in POINTS
                if name != NOMINAL or code != tdcrun.DEFAULT_CODE}
        k = {name: run.result() for name, run in runs.items()}
        k.setdefault(NOMINAL, k_default)
        leak = {name: future.result() for name, future in leaks.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    drifts = {name: meas.drift_pct(k[name], k[NOMINAL]) for name in POINTS if name != NOMINAL}
    worst, worst_value = meas.worst_drift(drifts)

    print(f"k_default = {k_default:.5f}")
    print(f"n_one_period = {n_one}")
    print(f"n_two_periods = {n_two}")
    print(f"k_counts = {k_counts:.5f}")
    print(f"code = {code}")
    print(f"k_predicted = {k_predicted:.5f}")
    print(f"k_nominal = {k[NOMINAL]:.5f}")
    for name, value in drifts.items():
        vdd, temp = POINTS[name]
        print(f"# {vdd:g} V, {temp:g} C")
        print(f"k_{name} = {k[name]:.5f}")
        print(f"drift_pct = {value:.4f}")
    print(f"# largest drift at {worst}")
    print(f"worst_drift_pct = {worst_value:.4f}")
    for name, (c1, c2) in leak.items():
        print(f"leak_c1_na_{name} = {c1:.5f}")
        print(f"leak_c2_na_{name} = {c2:.5f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# total cpu of the bench: {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    tdcrun.run_bench("drift", main)
