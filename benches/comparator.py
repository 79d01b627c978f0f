#!/usr/bin/python3
"""Trip point, offset drift and kickback of the comparator on the interpolator's capacitors."""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tdcrun  # noqa: E402

NOMINAL = ("1p2_27", 1.2, 27.0)
EXTREMES = [("1p08_m40", 1.08, -40.0), ("1p08_85", 1.08, 85.0), ("1p32_m40", 1.32, -40.0), ("1p32_85", 1.32, 85.0)]
LEVELS = {"low": 0.15, "high": 0.31, "top": 0.34}

# C2 - C1 searched first over -8 to +16 mV, then 1.28 mV either side of that result
WIDE = (-8e-3, 16e-3)
NARROW = 1.28e-3
WIDE_STEPS = 10
NARROW_STEPS = 7
WIDENINGS = 3
RESOLUTION_MV = 0.03

# kickback is taken one ramp step below the trip point, where the evaluations before a trip decide
RAMP_STEP = 2.4e-3
KICK_CYCLES = 3
FIRST_EDGE = 2.5e-9
KICK_EDGE = 22.5e-9
PERIOD = 10e-9
PROBE_STOP = 7e-9


class MeasureError(ValueError):
    pass


# deck

CIRCUIT = """
.include "{root}/benches/channel_wiring.sp"
.option trtol=1 abstol=1e-10 rshunt=1e11

vdda   vdda 0 {{vdd}}
vddd   vddd 0 {{vddd}}
ibias  vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p

* comparator on the interpolator's capacitors, with the channel's wire loads
xbias  vbp vbc vdda 0 tdc_bias
xint   vbp vbc chg chgb rst1 rampb c1 c2 vdda 0 tdc_interpolator
xcmp   c2 c1 ckc ramp 0 vbp cmp vdda 0 tdc_comparator
xwire  c1 c2 chg chgb rst1 ramp rampb ckc xint.xi1 xint.si1 0 vbp vbc 0 tdc_channel_wiring
xcmpld cmpout cmp vddd 0 sg13g2_buf_2

* clock through the kit buffer and the front end's and3 gate, as in the channel
vclk   clkin 0 pulse(0 {{vddd}} {first_edge} 100p 100p 4.9n 10n)
rclk   clkin clkr 50
xbclk  clk clkr vddd 0 sg13g2_buf_4
xckc   ckc clk vddd vddd vddd 0 sg13g2_and3_1

* i1 in its dump, c1 and c2 released, ramp (the comparator's RN) rises with the precharge release
vramp  rampin 0 pwl(0 0 0.3n 0 0.4n {{vddd}})
xbramp ramp rampin vddd 0 sg13g2_buf_2
vchg   chg 0 0
vchgb  chgb 0 {{vddd}}
vrst1  rst1 0 0
vrampb rampb 0 0

* C1 and C2 are precharged from level sources through minimum NMOS switches, which open
* before the first edge. The switch leaves a few fF and its own charge on each plate, so
* every figure is read from the plates themselves.
vpre   prein 0 pwl(0 {{vddd}} 0.3n {{vddd}} 0.4n 0)
xbpre  pre prein vddd 0 sg13g2_buf_2
vlevel1 level1 0 0.15
vlevel2 level2 0 0.15
xpre1  c1 pre level1 0 sg13_lv_nmos w=0.15u l=0.13u
xpre2  c2 pre level2 0 sg13_lv_nmos w=0.15u l=0.13u

.save v(vdda) v(c1) v(c2) v(ckc) v(xcmp.op) v(xcmp.on)
"""


def circuit():
    return CIRCUIT.format(root=ROOT, first_edge=f"{FIRST_EDGE:.4g}")


def point_setup(name, vdd, temp):
    # reset restores the deck's .temp, so the temperature is set after it
    return f"""
* point {name}
alterparam vdd = {vdd:g}
alterparam vddd = {vdd:g}
reset
option temp = {temp:g}
echo point {name} {vdd:g} {temp:g}
op
let supply = v(vdda)
let drawp = @n.xcmp.xinp.nsg13_lv_pmos[delvto]
let drawn = @n.xcmp.xinn.nsg13_lv_pmos[delvto]
echo draws $&supply $&drawp $&drawn
setplot const
destroy all"""


def probe(search, vdd):
    return f"""
    alter vlevel2 dc = $level2
    tran 1n {PROBE_STOP:.4g}
    meas tran c1edge find v(c1) when v(ckc)={vdd / 2:g} rise=1
    meas tran c2edge find v(c2) when v(ckc)={vdd / 2:g} rise=1
    let diffmv = 1000 * (c2edge - c1edge)
    let decision = v(xcmp.op)[length(time) - 1] - v(xcmp.on)[length(time) - 1]
    echo probe {search} $&diffmv $&decision
    set tripped = 0
    if decision > 0
      set tripped = 1
    end
    setplot const
    destroy all"""


def search(name, level, vdd, steps, low=None, high=None):
    """Bisection of C2 - C1 at one C1 level; without bounds it is centred on the last search's result."""
    bounds = (f"set low = {low:.6g}\nset high = {high:.6g}" if low is not None else
              f"let low = $center - {NARROW:g}\nlet high = $center + {NARROW:g}\n"
              "set low = \"$&low\"\nset high = \"$&high\"")
    return f"""
* search {name}
alter vlevel1 dc = {level:g}
setplot const
{bounds}
let probes = 0
while probes < {steps}
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let level2 = {level:g} + $middle
    set level2 = "$&level2"{probe(name, vdd)}
    if $tripped = 1
      set high = $middle
    else
      set low = $middle
    end
    let probes = probes + 1
end
let center = ($low + $high) / 2
set center = "$&center"
set center_{name} = "$&center"
"""


def kick(name, level, vdd):
    samples = [FIRST_EDGE - 1e-9 + index * PERIOD for index in range(3 + KICK_CYCLES)]
    # Plates are read in uV from their precharge levels, because a measure keeps seven digits.
    finds = "\n".join(f"meas tran c1s{index} find c1uv at={at:.4g}\nmeas tran c2s{index} find c2uv at={at:.4g}"
                      for index, at in enumerate(samples))
    changes = " ".join(f"$&c1d{index} $&c2d{index}" for index in range(len(samples) - 1))
    differences = "\n".join(f"let c1d{index} = c1s{index + 1} - c1s{index}\n"
                            f"let c2d{index} = c2s{index + 1} - c2s{index}" for index in range(len(samples) - 1))
    return f"""
* kickback {name}
alter vlevel1 dc = {level:g}
let level2 = {level:g} + $center_{name} - {RAMP_STEP:g}
set level2 = "$&level2"
alter vlevel2 dc = $level2
alter @vclk[pulse] = [ 0 {vdd:g} {KICK_EDGE:.4g} 100p 100p 4.9n 10n ]
tran 1n {samples[-1] + 0.5e-9:.4g}
let c1uv = 1e6 * (v(c1) - {level:g})
let c2uv = 1e6 * (v(c2) - $level2)
{finds}
{differences}
echo kick {name} {changes}
setplot const
destroy all"""


def plain_control(vdd, temp):
    lines = [point_setup("corner", vdd, temp)]
    lines.append(search("low", LEVELS["low"], vdd, WIDE_STEPS + 1, *WIDE))
    lines.append("set center = $center_low")
    for name in ("high", "top"):
        lines.append(search(name, LEVELS[name], vdd, NARROW_STEPS))
        lines.append("set center = $center_low")
    # Charge left on a floating plate needs reltol 1e-5: at the default 1e-3 a held C1 lost
    # 10 uV an evaluation, at 1e-4 0.45 uV, and at 1e-5 it gained 0.28 uV, as with tighter charge
    # and voltage tolerances.
    lines.append("\noption reltol=1e-5 chgtol=1e-18 vntol=1e-8")
    for name in LEVELS:
        lines.append(kick(name, LEVELS[name], vdd))
    return lines


def sample_points(vdd, temp):
    points = [NOMINAL] + EXTREMES
    if not any(abs(vdd - volts) < 1e-9 and abs(temp - celsius) < 1e-9 for _, volts, celsius in points):
        points.append(("corner", vdd, temp))
    return points


def sample_control(vdd, temp):
    lines = []
    for index, (name, volts, celsius) in enumerate(sample_points(vdd, temp)):
        lines.append(point_setup(name, volts, celsius))
        if index == 0:
            lines.append(search(name, LEVELS["low"], volts, WIDE_STEPS, *WIDE))
            lines.append(f"set nominal = $center_{name}")
        else:
            lines.append("set center = $nominal")
            lines.append(search(name, LEVELS["low"], volts, NARROW_STEPS))
    return lines


def deck(conditions, title, control):
    return "\n".join([conditions.preamble(title), circuit(), ".control", "set num_threads=1", *control,
                      "shell sh $ROOT/tools/run_cpu.sh", ".endc"])


# log

PROBE = re.compile(r"^probe (\S+) (\S+) (\S+)\s*$")
KICK = re.compile(r"^kick (\S+) (.*)$")
POINT = re.compile(r"^point (\S+) (\S+) (\S+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
DRAWS = re.compile(r"^draws (\S+) (\S+) (\S+)\s*$")


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{word!r} is not a number in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"non-finite value in {line.strip()!r}")
    return value


def read_log(text):
    """(points, probes, kicks) from the bench's ngspice log.

    points: {name: {"vdd", "temp", "supply", "delvto", "temps"}}; probes: {search: [(C2 - C1 in mV, tripped)]};
    kicks: {search: [uV changes of C1 and C2, alternating, one period each]}.
    """
    points, probes, kicks = {}, {}, {}
    current = None
    for line in text.splitlines():
        if re.match(r"(?i)^\s*(\.?meas\b.*\bfailed|error: measure)", line):
            raise MeasureError(f"failed measure: {line.strip()}")
        if match := POINT.match(line):
            current = {"vdd": number(match[2], line), "temp": number(match[3], line), "delvto": [], "temps": []}
            if match[1] in points:
                raise MeasureError(f"point {match[1]} appears twice")
            points[match[1]] = current
        elif match := DRAWS.match(line):
            if current is None or "supply" in current:
                raise MeasureError(f"{line.strip()!r} does not follow a point of its own")
            current["supply"] = number(match[1], line)
            current["delvto"] = [number(match[2], line), number(match[3], line)]
        elif match := TEMPERATURE.search(line):
            if current is not None:
                current["temps"].append(number(match[1], line))
        elif match := PROBE.match(line):
            decision = number(match[3], line)
            probes.setdefault(match[1], []).append((number(match[2], line), decision > 0))
        elif match := KICK.match(line):
            kicks[match[1]] = [number(word, line) for word in match[2].split()]
    if not points:
        raise MeasureError("no point was simulated")
    return points, probes, kicks


def check_points(points):
    """Every point ran at its supply and temperature, and every point kept one mismatch draw."""
    draws = set()
    for name, point in points.items():
        if abs(point.get("supply", math.nan) - point["vdd"]) > 1e-6:
            raise MeasureError(f"point {name} ran at {point.get('supply')} V, not {point['vdd']:g} V")
        if not point["temps"] or any(abs(temp - point["temp"]) > 1e-6 for temp in point["temps"]):
            raise MeasureError(f"point {name} ran at {sorted(set(point['temps']))} C, not {point['temp']:g} C")
        if len(point["delvto"]) != 2:
            raise MeasureError(f"point {name} printed {len(point['delvto'])} input-pair draws, not 2")
        draws.add(tuple(point["delvto"]))
    if len(draws) != 1:
        raise MeasureError(f"the input pair's mismatch changed between points: {sorted(draws)}")


def trip_point(probes):
    """(C2 - C1 at the trip in mV, bracket width in mV) from one search's probes, or None if a side is unseen."""
    if not probes:
        raise MeasureError("no probes")
    below = [diff for diff, tripped in probes if not tripped]
    above = [diff for diff, tripped in probes if tripped]
    if not below or not above:
        return None
    if max(below) >= min(above):
        raise MeasureError(f"the comparator did not trip at {max(below):.4f} mV but tripped at {min(above):.4f} mV")
    return (max(below) + min(above)) / 2, min(above) - max(below)


def unseen_side(probes):
    """'low' if every probe tripped, 'high' if none did."""
    return "low" if all(tripped for _, tripped in probes) else "high"


def kick_per_evaluation(changes, cycles=KICK_CYCLES):
    """(net change of C1, of C2, spread of C1 and C2 over the cycles), in uV an evaluation.

    changes alternate C1 and C2, one period each: two unclocked periods, then one per evaluation.
    The unclocked drift (leakage) is taken off, so what is left is the evaluation's own net charge.
    """
    if len(changes) != 2 * (2 + cycles):
        raise MeasureError(f"{len(changes)} kick values, expected {2 * (2 + cycles)}")
    found = []
    for plate in (0, 1):
        values = changes[plate::2]
        drift = (values[0] + values[1]) / 2
        clocked = [value - drift for value in values[2:]]
        found.append((sum(clocked) / cycles, max(clocked) - min(clocked)))
    return found[0][0], found[1][0], max(found[0][1], found[1][1])


def worst_change(changes):
    """(name, value) of the change with the largest magnitude; the first such on a tie."""
    if not changes:
        raise MeasureError("no changes")
    if not all(math.isfinite(value) for value in changes.values()):
        raise MeasureError("non-finite change")
    name = max(changes, key=lambda key: abs(changes[key]))
    return name, changes[name]


# runs

def run_deck(conditions, control, name, title):
    text = deck(conditions, title, control)
    try:
        log = tdcrun.simulate(text, name, conditions.folder)
    except tdcrun.RunError as error:
        # A probe that lands within a few uV of the trip point can hold the latch near balance
        # until the step collapses. The same probes with another step limit go through.
        if "timestep too small" not in str(error).lower():
            raise
        print(f"# {name}: {error}; run again with a 0.7 ns step limit")
        log = tdcrun.simulate(text.replace("\n    tran 1n ", "\n    tran 0.7n "), f"{name}_again", conditions.folder)
    cpu = re.findall(r"# cpu of this run: \S+ s", log)
    if cpu:
        print(f"{cpu[-1]} ({name})")
    try:
        points, probes, kicks = read_log(log)
        check_points(points)
    except MeasureError as error:
        raise tdcrun.RunError(f"{name}: {error}") from None
    return points, probes, kicks


def settle(conditions, probes, plan):
    """Trip points of every search, widened by further runs where a search saw one side only.

    plan: {search: (point name, vdd, temp, level)}.
    """
    found = {}
    for name, (point, vdd, temp, level) in plan.items():
        if name not in probes:
            raise tdcrun.RunError(f"search {name} printed no probes")
        seen = list(probes[name])
        for widening in range(WIDENINGS + 1):
            try:
                result = trip_point(seen)
            except MeasureError as error:
                raise tdcrun.RunError(f"search {name}: {error}") from None
            if result:
                found[name] = result
                break
            if widening == WIDENINGS:
                raise tdcrun.RunError(f"search {name}: no trip point between {min(seen)[0]:.3f} and {max(seen)[0]:.3f} mV")

            # the search ran off one end: go on past it over four times its width
            diffs = [diff for diff, _ in seen]
            span = 4e-3 * (max(diffs) - min(diffs) + 0.1)
            if unseen_side(seen) == "low":
                low, high = 1e-3 * min(diffs) - span, 1e-3 * min(diffs)
            else:
                low, high = 1e-3 * max(diffs), 1e-3 * max(diffs) + span
            steps = NARROW_STEPS + 3
            control = [point_setup(point, vdd, temp), search(name, level, vdd, steps, low, high)]
            _, more, _ = run_deck(conditions, control, f"widen_{name}_{widening + 1}",
                                  f"comparator: search {name} widened past {low * 1e3:.3f} to {high * 1e3:.3f} mV")
            seen += more.get(name, [])
    return found


def resolution(trips):
    widest = max(width for _, width in trips.values())
    if widest > RESOLUTION_MV:
        raise tdcrun.RunError(f"a trip point is bracketed only to {widest:.4f} mV")
    return widest


def plain(conditions):
    vdd, temp = conditions.vdd, conditions.temp
    _, probes, kicks = run_deck(conditions, plain_control(vdd, temp), "comparator",
                                f"comparator: trip point over V1 and kickback, {vdd:g} V, {temp:g} C")
    trips = settle(conditions, probes, {name: ("corner", vdd, temp, level) for name, level in LEVELS.items()})

    worst_bracket = resolution(trips)
    for name, level in LEVELS.items():
        print(f"# V1 = {level:g} V")
        print(f"offset_{name}_mv = {trips[name][0]:.4f}")
    for name in ("high", "top"):
        print(f"# from V1 = {LEVELS['low']:g} to {LEVELS[name]:g} V")
        print(f"offset_v1_change_mv = {trips[name][0] - trips['low'][0]:.4f}")
    print(f"resolution_mv = {worst_bracket:.4f}")

    net = {}
    for name, level in LEVELS.items():
        if name not in kicks:
            raise tdcrun.RunError(f"kickback at {name} printed nothing")
        try:
            net[name] = kick_per_evaluation(kicks[name])
        except MeasureError as error:
            raise tdcrun.RunError(f"kickback at {name}: {error}") from None
        c1, c2, spread = net[name]
        print(f"# kickback at V1 = {level:g} V, C2 one ramp step below the trip point")
        print(f"kick_c1_uv = {c1:.4f}")
        print(f"kick_c2_uv = {c2:.4f}")
        print(f"kick_spread_uv = {spread:.4f}")
    for name in ("high", "top"):
        print(f"# kickback change from V1 = {LEVELS['low']:g} to {LEVELS[name]:g} V, C1 then C2")
        for plate in (0, 1):
            print(f"kick_v1_change_uv = {net[name][plate] - net['low'][plate]:.4f}")


def sampled(conditions):
    vdd, temp = conditions.vdd, conditions.temp
    points = sample_points(vdd, temp)
    _, probes, _ = run_deck(conditions, sample_control(vdd, temp), "comparator",
                            f"comparator: offset at 1.2 V and 27 C and at each extreme, seed {os.environ['SIGNOFF_SEED']}")
    trips = settle(conditions, probes, {name: (name, volts, celsius, LEVELS["low"]) for name, volts, celsius in points})

    nominal = trips[NOMINAL[0]][0]
    own = next(name for name, volts, celsius in points if abs(volts - vdd) < 1e-9 and abs(temp - celsius) < 1e-9)
    print(f"# V1 = {LEVELS['low']:g} V, {vdd:g} V, {temp:g} C")
    print(f"offset_mv = {trips[own][0]:.4f}")
    print(f"nominal_offset_mv = {nominal:.4f}")
    changes = {name: trips[name][0] - nominal for name, _, _ in EXTREMES}
    for name, volts, celsius in EXTREMES:
        print(f"# {volts:g} V, {celsius:g} C")
        print(f"drift_{name}_mv = {changes[name]:.4f}")
    worst, value = worst_change(changes)
    print(f"# largest change at {worst}")
    print(f"offset_drift_mv = {value:.4f}")
    print(f"resolution_mv = {resolution(trips):.4f}")


def main():
    began = time.monotonic()
    conditions = tdcrun.Conditions()
    if os.environ.get("SIGNOFF_SEED"):
        sampled(conditions)
    else:
        plain(conditions)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# total cpu of the bench: {usage.ru_utime + usage.ru_stime:.1f} s, wall {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    tdcrun.run_bench("comparator", main)
