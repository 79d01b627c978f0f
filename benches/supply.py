#!/usr/bin/python3
"""Supply current of the whole macro in power-down and while both interpolators ramp, with the logic as routed and wired."""

import hashlib
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tdcmeas  # noqa: E402
import tdcrun  # noqa: E402

ROUTED = ROOT / "benches" / "logic_routed.spice"
RTL = ROOT / "rtl" / "tdc_control.sv"
SUBCKT = "tdc_control_routed"
PERIOD = tdcrun.PERIOD
PERIODS = 10
RAMP_SLOPE = 0.24e6


def bus(name, width):
    return [f"{name}.{bit}" for bit in range(width - 1, -1, -1)]


CONTROLS = ["arm_start", "arm_stop", "calgo", "sync_start", "sync_stop", "clr_start", "clr_stop"]
RESULTS = ["valid", "busy", "overflow"] + bus("coarse", 12) + bus("fine_start", 8) + bus("fine_stop", 8) + bus("code", 19)
PORTS = (["clk", "rst_n", "pd"] + bus("cal", 2) + ["beg_start", "beg_stop", "cmp_start", "cmp_stop"]
         + CONTROLS + RESULTS + ["VDD", "VSS"])

RECORDED = {
    "vdda": "i(vdda)",
    "vddd": "i(vddd)",
    "pins": "i(vpins)",
    "pd": "v(pd)",
    "gclk": "v(gclk)",
    "start_ramp": "v(xcore.xstart.ramp)",
    "stop_ramp": "v(xcore.xstop.ramp)",
    "start_c1": "v(xcore.xstart.c1)",
    "start_c2": "v(xcore.xstart.c2)",
    "stop_c1": "v(xcore.xstop.c1)",
    "stop_c2": "v(xcore.xstop.c2)",
    "start_fine0": "v(xlogic.start_channel.fine.0)",
    "stop_fine0": "v(xlogic.stop_channel.fine.0)",
}


def edge(index):
    return tdcrun.FIRST_EDGE + index * PERIOD


# The run starts from the operating point with PD high, the state of a long power-down, and
# keeps PD high for a window of whole periods. PD then falls in the clock's low half, so the
# gated clock's first edge is edge FIRST and the logic arms on edge FIRST + 5. The start then
# ends on edge FIRST + 7 and the stop, 1.1 ns ahead of edge FIRST + 9, on edge FIRST + 10.
PD_PERIODS = 3
PD_BEGIN = edge(1) - PERIOD / 4
PD_END = PD_BEGIN + PD_PERIODS * PERIOD
FIRST = PD_PERIODS + 1
RELEASE = edge(FIRST) - 1.5e-9
START = edge(FIRST + 5) + 1.6e-9
STOP = START + 37.3e-9
BEGIN = edge(FIRST + 10) + PERIOD / 4
END = BEGIN + PERIODS * PERIOD
STOP_TIME = END + PERIOD / 4
STIMULUS = {
    "rst_n": (0, [(0.5e-9, 1)]),
    "pd": (1, [(RELEASE, 0)]),
    "start": (0, [(START, 1), (START + 20e-9, 0)]),
    "stop": (0, [(STOP, 1), (STOP + 20e-9, 0)]),
    "cal1": (0, []),
    "cal0": (0, []),
}


class SupplyError(ValueError):
    pass


# routed netlist

def subckt_pins(path, name=SUBCKT):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path} is missing; run make logic_wiring first")
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SupplyError(f"{path} holds no subcircuit {name}")


def check_routed(path, rtl):
    """The routed netlist names the digest of the RTL it was routed from, which must be today's."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path} is missing; run make logic_wiring first")
    found = [line.split()[-1] for line in path.read_text().splitlines() if line.startswith("* rtl sha256 ")]
    if len(found) != 1:
        raise SupplyError(f"{path} names no digest of the RTL it was routed from")
    digest = hashlib.sha256(Path(rtl).read_bytes()).hexdigest()
    if found[0] != digest:
        raise SupplyError(f"{path} was routed from another {Path(rtl).name}; run make logic_wiring")


def node(pin):
    if pin == "clk":
        return "gclk"
    if pin == "VDD":
        return "vddd"
    if pin == "VSS":
        return "0"
    return pin.replace(".", "")


# deck

def pwl(initial, steps):
    levels = ("0", "{vddd}")
    words, level = [f"0 {levels[initial]}"], initial
    for time, new in steps:
        if new != level:
            words.append(f"{time:.9g} {levels[level]} {time + 100e-12:.9g} {levels[new]}")
            level = new
    return "pwl(" + " ".join(words) + ")"


def deck(conditions, routed, rtl=RTL):
    check_routed(routed, rtl)
    found = subckt_pins(routed)
    if sorted(found) != sorted(PORTS) or len(set(found)) != len(found):
        raise SupplyError(f"{routed}: {SUBCKT} pins differ from tdc_control: {' '.join(found)}")

    # the flow's netlist lists its ports in its own order, so they are connected by name
    lines = [conditions.preamble("supply: whole macro with routed and wired logic, both ramps running"),
             f'.include "{ROOT}/circuits/tdc_core.spice"',
             f'.include "{routed}"',
             f'.include "{ROOT}/benches/core_wiring.sp"',
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}",
             # the pin drivers stand for the chip outside the macro and have a supply of their own
             "vpins pins 0 {vddd}",
             "ibias ibias 0 10u", "ribias ibias 0 10meg", "cibias ibias 0 1p",
             f"vclk clksrc 0 pulse(0 {{vddd}} {tdcrun.FIRST_EDGE:g} 100p 100p 4.9n {PERIOD:g})", "rclk clksrc clkin 50",
             "xbclk clk clkin pins 0 sg13g2_buf_4"]

    for pin in ("start", "stop", "rst_n", "pd", "cal1", "cal0"):
        lines += [f"v{pin} {pin}src 0 {pwl(*STIMULUS[pin])}", f"r{pin} {pin}src {pin}in 50",
                  f"xb{pin} {pin} {pin}in pins 0 sg13g2_buf_2"]
    # trim pins held at their levels; a static buffer costs as much at every time point as a switching one
    for side in ("ts", "tp"):
        for bit, level in enumerate(tdcrun.bits(tdcrun.DEFAULT_CODE)):
            lines.append(f"v{side}{bit} {side}{bit} 0 {'{vddd}' if level else '0'}")

    trims = " ".join(f"{side}{bit}" for side in ("ts", "tp") for bit in range(6))
    lines += [f"xcore start stop clk gclk ibias pd {' '.join(CONTROLS)} {trims}",
              "+ beg_start beg_stop cmp_start cmp_stop vdda vddd 0 tdc_core"]
    connections = " ".join(node(pin) for pin in found)
    lines += [f"xlogic {connections} {SUBCKT}"]

    # The result outputs hold still through the window, so they drive no read buffers.
    # KLU halved the run on the gate netlist of 29,000 equations. noopiter skips the direct
    # attempt at the operating point, which fails here and ends in gmin stepping anyway.
    saved = " ".join(RECORDED.values())
    lines += [".options klu noopiter", f".save {saved}", f".tran 1n {STOP_TIME:.6g}", ".control", "set num_threads=1",
              "run",
              f"meas tran vdda_avg avg i(vdda) from={BEGIN:.6g} to={END:.6g}",
              f"meas tran vddd_avg avg i(vddd) from={BEGIN:.6g} to={END:.6g}",
              f"meas tran pd_vdda_avg avg i(vdda) from={PD_BEGIN:.6g} to={PD_END:.6g}",
              f"meas tran pd_vddd_avg avg i(vddd) from={PD_BEGIN:.6g} to={PD_END:.6g}",
              f"wrdata supply.txt {saved}", ".endc"]
    return "\n".join(lines)


# record

def read_record(path, stop_time):
    time, columns = tdcmeas.read_wrdata(path, len(RECORDED))
    if len(time) < 100:
        raise SupplyError(f"{path}: {len(time)} time points")
    if np.any(np.diff(time) < 0):
        raise SupplyError(f"{path}: time runs backwards")
    if time[-1] < stop_time * (1 - 1e-6):
        raise SupplyError(f"{path}: the transient stopped at {time[-1]:.6g} s, before {stop_time:.6g} s")
    return time, dict(zip(RECORDED, columns))


def average(time, values, begin, end):
    if not end > begin:
        raise SupplyError(f"empty window from {begin:.6g} to {end:.6g} s")
    if time[0] > begin or time[-1] < end:
        raise SupplyError(f"the record from {time[0]:.6g} to {time[-1]:.6g} s does not cover {begin:.6g} to {end:.6g} s")
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    y = np.concatenate(([np.interp(begin, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (end - begin))


def currents(time, vectors, begin, end):
    """Average supply currents in mA; a source that delivers current reads negative in ngspice."""
    vdda = -1e3 * average(time, vectors["vdda"], begin, end)
    vddd = -1e3 * average(time, vectors["vddd"], begin, end)
    pins = -1e3 * average(time, vectors["pins"], begin, end)
    if not vdda > 0:
        raise SupplyError(f"VDDA delivers {vdda:.6g} mA")
    if not vddd > 0:
        raise SupplyError(f"VDDD delivers {vddd:.6g} mA, so the logic draws nothing")
    if not pins > 0:
        raise SupplyError(f"the pin drivers' supply delivers {pins:.6g} mA")
    return {"vdda_ma": vdda, "vddd_ma": vddd, "current_ma": vdda + vddd, "pins_ma": pins}


def check_against_ngspice(own, figures, prefix):
    """The record's averages against ngspice's own, which reads delivered current as negative A.

    VDDD in power-down is about 1 uA of short pulses, which the two averages resolve differently,
    so the check has a floor of 0.1 uA.
    """
    for name in ("vdda", "vddd"):
        theirs, ours = -1e3 * own[f"{prefix}{name}_avg"], figures[f"{name}_ma"]
        if abs(theirs - ours) > max(0.01 * ours, 1e-4):
            raise SupplyError(f"{prefix}{name}: the record gives {ours:.6g} mA, ngspice {theirs:.6g} mA")


def check_power_down(time, vectors, begin, end, vddd):
    """PD stays high through the window, the gated clock stays low and both channels hold C1 and C2 reset."""
    inside = (time >= begin) & (time <= end)
    if not np.any(inside):
        raise SupplyError(f"no record between {begin:.6g} and {end:.6g} s")
    if vectors["pd"][inside].min() < 0.9 * vddd:
        raise SupplyError(f"PD drops to {vectors['pd'][inside].min():.3g} V in the power-down window")
    if vectors["gclk"][inside].max() > 0.1 * vddd:
        raise SupplyError(f"the gated clock reaches {vectors['gclk'][inside].max():.3g} V in power-down")
    for channel in ("start", "stop"):
        for capacitor in ("c1", "c2"):
            held = np.abs(vectors[f"{channel}_{capacitor}"][inside]).max()
            if held > 0.01:
                raise SupplyError(f"{channel} {capacitor.upper()} reaches {held:.3g} V in power-down")


def check_conversion(time, vectors, begin, end, vddd):
    """Both ramps run through the window, neither comparator has tripped and both fine counters count."""
    inside = (time >= begin) & (time <= end)
    periods = round((end - begin) / PERIOD)
    for channel in ("start", "stop"):
        ramp = vectors[f"{channel}_ramp"][inside]
        if ramp.min() < 0.9 * vddd:
            raise SupplyError(f"the {channel} ramp switch drops to {ramp.min():.3g} V in the window")

        c1 = np.interp([begin, end], time, vectors[f"{channel}_c1"])
        if not 0.1 < c1[0] < 0.4:
            raise SupplyError(f"{channel} C1 holds {c1[0]:.3g} V, not a residue of one to two periods")
        c2 = np.interp([begin, end], time, vectors[f"{channel}_c2"])
        rise = c2[1] - c2[0]
        expected = RAMP_SLOPE * (end - begin)
        if not 0.5 * expected < rise < 2 * expected:
            raise SupplyError(f"{channel} C2 rises {1e3 * rise:.3g} mV in the window, not about {1e3 * expected:.3g} mV")
        if c2[1] >= c1[1]:
            raise SupplyError(f"{channel} C2 has crossed C1 before the window ends")

        high = vectors[f"{channel}_fine0"][inside] > vddd / 2
        toggles = int(np.count_nonzero(high[1:] != high[:-1]))
        if toggles < periods - 1:
            raise SupplyError(f"the {channel} fine counter toggles {toggles} times in {periods} periods")


def main():
    here = tdcrun.Conditions()
    log = tdcrun.simulate(deck(here, ROUTED), "supply", here.folder)
    time, vectors = read_record(here.folder / "supply.txt", STOP_TIME)
    check_power_down(time, vectors, PD_BEGIN, PD_END, here.vdd)
    check_conversion(time, vectors, BEGIN, END, here.vdd)
    asleep = currents(time, vectors, PD_BEGIN, PD_END)
    found = currents(time, vectors, BEGIN, END)

    # ngspice's own average of the same windows, against the record's
    own = tdcmeas.read_figures(log, ["vdda_avg", "vddd_avg", "pd_vdda_avg", "pd_vddd_avg"])
    check_against_ngspice(own, found, "")
    check_against_ngspice(own, asleep, "pd_")

    print(f"# power-down window {1e9 * PD_BEGIN:.1f} to {1e9 * PD_END:.1f} ns, {PD_PERIODS} periods with PD high")
    for name in ("vdda", "vddd", "current"):
        print(f"pd_{name}_ua = {1e3 * asleep[f'{name}_ma']:.4f}")
    print(f"# window {1e9 * BEGIN:.1f} to {1e9 * END:.1f} ns, {PERIODS} periods with both ramps running")
    for name, value in found.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    tdcrun.run_bench("supply", main)
