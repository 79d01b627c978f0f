import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("tdcmeas", ROOT / "tools" / "tdcmeas.py")
tdcmeas = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdcmeas)
MeasureError = tdcmeas.MeasureError

bench_spec = importlib.util.spec_from_file_location("drift", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(drift)

T = 10e-9
STOP = 2.4e-6
ENDS = (62.5e-9, 1072.5e-9)
LIMITS = (1000e-9, 2400e-9)


def stretch_of(name):
    t, diff = tdcmeas.read_ramps(CASES / name, T, STOP)
    return tdcmeas.calibration_stretch(t, diff, ENDS, LIMITS, T)


# ramp records

def test_read_ramps_difference():
    t, diff = tdcmeas.read_ramps(CASES / "drift_ramps.txt", T, STOP)
    assert len(t) == 241
    assert t[-1] == pytest.approx(STOP, rel=1e-9)
    # c1 holds 0.144 V while c2 has ramped for 637.5 ns of its 647 ns
    assert diff[70] == pytest.approx(0.144 * 637.5 / 647 - 0.144, abs=1e-8)


@pytest.mark.parametrize("name, message", [
    ("drift_ramps_short.txt", "before"),
    ("drift_ramps_phase.txt", "grid"),
    ("drift_ramps_garbled.txt", "non-numeric"),
    ("meas_empty.txt", "no data rows"),
    ("drift_ramps_absent.txt", "no such file"),
])
def test_read_ramps_bad_record(name, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.read_ramps(CASES / name, T, STOP)


# stretch factor

def test_stretch_known_answer():
    # ramps of 647 ns and 1291 ns, so the 3 ns offset cancels
    assert stretch_of("drift_ramps.txt") == pytest.approx(64.4, abs=1e-3)


def test_ramp_durations():
    t, diff = tdcmeas.read_ramps(CASES / "drift_ramps.txt", T, STOP)
    durations = []
    for end, limit in zip(ENDS, LIMITS):
        keep = t <= limit
        durations.append(tdcmeas.ramp_duration(t[keep], diff[keep], end))
    assert durations[0] == pytest.approx(647e-9, abs=1e-12)
    assert durations[1] == pytest.approx(1291e-9, abs=1e-12)


def test_stretch_second_ramp_never_crosses():
    with pytest.raises(MeasureError, match="no rise crossing"):
        stretch_of("drift_ramps_stuck.txt")


def test_stretch_needs_two_ramps():
    t, diff = tdcmeas.read_ramps(CASES / "drift_ramps.txt", T, STOP)
    with pytest.raises(MeasureError, match="two-period"):
        tdcmeas.calibration_stretch(t, diff, ENDS[:1], LIMITS[:1], T)


def test_stretch_ramp_starting_above_c1():
    t = np.arange(0, 241) * T
    with pytest.raises(MeasureError, match="not below"):
        tdcmeas.calibration_stretch(t, np.full(len(t), 0.01), ENDS, LIMITS, T)


# drift

def test_drift_known_answer():
    assert tdcmeas.drift_pct(64.32, 64.0) == pytest.approx(0.5, abs=1e-9)
    assert tdcmeas.drift_pct(63.68, 64.0) == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("k, k_nominal", [(0.0, 64.0), (64.0, -64.0), (math.nan, 64.0), (64.0, math.inf)])
def test_drift_bad_stretch(k, k_nominal):
    with pytest.raises(MeasureError, match="positive"):
        tdcmeas.drift_pct(k, k_nominal)


def test_worst_drift_either_order():
    assert tdcmeas.worst_drift({"1p08_m40": 0.12, "1p32_85": -0.21}) == ("1p32_85", -0.21)
    assert tdcmeas.worst_drift({"1p32_85": -0.21, "1p08_m40": 0.12}) == ("1p32_85", -0.21)
    assert tdcmeas.worst_drift({"1p08_85": -0.05, "1p32_m40": 0.18}) == ("1p32_m40", 0.18)
    assert tdcmeas.worst_drift({"1p32_m40": 0.18, "1p08_85": -0.05}) == ("1p32_m40", 0.18)


@pytest.mark.parametrize("drifts, message", [({}, "no drift"), ({"1p08_m40": 0.1, "1p32_85": math.nan}, "non-finite")])
def test_worst_drift_bad_input(drifts, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.worst_drift(drifts)


# leakage

def test_leakage_from_log():
    c1, c2 = tdcmeas.leakage_na((CASES / "drift_leak.log").read_text())
    assert c1 == pytest.approx(-4.260244157, rel=1e-9)
    assert c2 == pytest.approx(-30.95199652, rel=1e-9)


@pytest.mark.parametrize("name, message", [("drift_leak_missing.log", "not found: leak_c2"),
                                           ("drift_leak_nan.log", "non-finite")])
def test_leakage_bad_log(name, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.leakage_na((CASES / name).read_text())


# calibration timing

SYNC = "vsync  syncin 0 pwl(0 0 55n 0 55.1n {vddd} 840n {vddd} 840.1n 0 925n 0 925.1n {vddd} 2430n {vddd} 2430.1n 0)"


def test_calibration_windows_from_sync():
    bench = "xbsync sync syncin vddd 0 sg13g2_buf_2\n" + SYNC
    ends, releases = tdcmeas.calibration_windows(bench, 2.5e-9, T)
    assert ends == pytest.approx((62.5e-9, 932.5e-9), abs=1e-15)
    assert releases == pytest.approx((840e-9, 2430e-9), abs=1e-15)


def test_calibration_windows_other_timing():
    bench = SYNC.replace("840n", "900n").replace("840.1n", "900.1n").replace("925", "1065").replace("2430", "2300")
    ends, releases = tdcmeas.calibration_windows(bench, 2.5e-9, T)
    assert ends == pytest.approx((62.5e-9, 1072.5e-9), abs=1e-15)
    assert releases == pytest.approx((900e-9, 2300e-9), abs=1e-15)


@pytest.mark.parametrize("bench, message", [
    ("vclr clrin 0 pwl(0 0 20n {vddd})", "one vsync"),
    (SYNC + "\n" + SYNC, "one vsync"),
    ("vsync syncin 0 dc 0", "not a pwl"),
    (SYNC.replace("840n {vddd}", "840x {vddd}"), "not a time"),
    (SYNC.replace(" 2430n {vddd} 2430.1n 0", ""), "two calibration ramps"),
    (SYNC.replace("925.1n {vddd}", "925.1n 0"), "two calibration ramps"),
])
def test_calibration_windows_bad_sync(bench, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.calibration_windows(bench, 2.5e-9, T)


# leakage deck wiring

NETLIST = """.subckt tdc_comparator INP INN CK
+ RN OUT VDD VSS
.ends
.subckt tdc_interpolator VBP VBC CHG CHGB RST1 RST2 C1 C2 VDD VSS w=1u
.ends
"""


def test_instance_by_port_name():
    assert drift.instance("xcmp", "tdc_comparator", NETLIST, drift.COMPARATOR) == "xcmp c2 c1 ckc rn cmp vdda 0 tdc_comparator"
    line = drift.instance("xint", "tdc_interpolator", NETLIST, drift.INTERPOLATOR)
    assert line == "xint vbp vbc chg chgb rst1 rst2 c1 c2 vdda 0 tdc_interpolator"


def test_instance_reordered_ports():
    netlist = NETLIST.replace("INP INN", "INN INP")
    assert drift.instance("xcmp", "tdc_comparator", netlist, drift.COMPARATOR).startswith("xcmp c1 c2 ")


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("VBP VBC", "VBP VBCS"), "VBCS"),
    (NETLIST.replace("tdc_interpolator", "tdc_other"), "not in the netlist"),
])
def test_instance_bad_netlist(netlist, message):
    with pytest.raises(drift.tdcrun.RunError, match=message):
        drift.instance("xint", "tdc_interpolator", netlist, drift.INTERPOLATOR)


def test_channel_deck_leaves_wiring_to_an_extracted_channel(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt tdc_bias VBP VBC VDD VSS\n.ends tdc_bias\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".SUBCKT tdc_channel EVT CLK VDDA VSS\n.ends\n")
    conditions = drift.tdcrun.Conditions.__new__(drift.tdcrun.Conditions)
    conditions.__dict__ = dict(folder=tmp_path, header=tmp_path / "h", vdd=1.2, temp=27.0)
    for netlist, empty in ((schematic, False), (drawn, True)):
        conditions.netlist = netlist
        deck = drift.channel_deck(conditions, "* bench", 28, 2.44e-6)
        assert (".subckt tdc_channel_wiring" in deck) == empty
        if empty:
            assert deck.index(".subckt tdc_channel_wiring") < deck.index("* bench")


# parallel fingers

def merged_lines():
    text = drift.merge_fingers((CASES / "drift_fingers.spice").read_text())
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_fingers_merged_with_their_areas():
    lines = merged_lines()
    assert [words[0] for words in lines] == ["X0", "X3", "X4", "X5"]
    source = parameters(lines[0])
    assert lines[0][1:6] == ["VDDA", "VBP", "si1", "VDDA", "sg13_lv_pmos"]
    assert source["m"] == "3" and source["w"] == "0.3u"
    # the swapped finger's areas follow their nodes: VDDA side 57, 57 and 30 fF
    assert float(source["ad"]) == pytest.approx(48e-15, rel=1e-9)
    assert float(source["as"]) == pytest.approx(102e-15, rel=1e-9)
    assert float(source["pd"]) == pytest.approx((0.68 + 0.68 + 0.4) / 3 * 1e-6, rel=1e-9)
    assert float(source["ps"]) == pytest.approx(1.28e-6, rel=1e-9)


def test_fingers_of_other_size_or_kind_kept_apart():
    lines = merged_lines()
    assert "m" not in parameters(lines[1]) and parameters(lines[1])["w"] == "0.5u"
    assert lines[2][3] == "cap_cmim"
    shorted = parameters(lines[3])
    assert shorted["m"] == "2" and float(shorted["ad"]) == pytest.approx(2e-15, rel=1e-9)


def test_merged_fingers_in_either_order():
    text = (CASES / "drift_fingers.spice").read_text()
    lines = text.splitlines()
    first, second = lines.index(next(line for line in lines if line.startswith("X0 "))), 3
    lines[first], lines[second] = lines[second], lines[first]
    words = next(line.split() for line in drift.merge_fingers("\n".join(lines)).splitlines() if line.startswith("X1 "))
    assert words[1:4] == ["si1", "VBP", "VDDA"]
    assert float(parameters(words)["as"]) == pytest.approx(48e-15, rel=1e-9)
    assert float(parameters(words)["ad"]) == pytest.approx(102e-15, rel=1e-9)


@pytest.mark.parametrize("line, message", [
    ("X9 a g b VSS sg13_lv_nmos w=1u l=1u m=2", "already has m"),
    ("X9 a g b VSS sg13_lv_nmos w=1u l=1u ad=1x", "not a number"),
    ("X9 a g b VSS sg13_lv_nmos w=1u l=1u 5", "no value"),
])
def test_merge_bad_device(line, message):
    with pytest.raises(drift.tdcrun.RunError, match=message):
        drift.merge_fingers(".subckt tdc_channel a g b VSS\n" + line + "\n.ends\n")


# the channel's own decisions

def test_channel_deck_writes_decisions_before_linearizing(tmp_path):
    conditions = drift.tdcrun.Conditions.__new__(drift.tdcrun.Conditions)
    conditions.__dict__ = dict(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n.spice", vdd=1.2, temp=27.0)
    conditions.netlist.write_text("")
    deck = drift.channel_deck(conditions, "* bench", 28, 2.44e-6)
    assert "v(cmp)" in deck.split(".save", 1)[1].splitlines()[0]
    assert deck.index("quit 1") < deck.index("wrdata decisions.txt v(cmp)") < deck.index("linearize")


def counted(tmp_path, name, vdd=1.2):
    conditions = drift.tdcrun.Conditions.__new__(drift.tdcrun.Conditions)
    conditions.__dict__ = dict(folder=tmp_path, vdd=vdd, temp=27.0)
    (tmp_path / "k_default").mkdir()
    if name:
        (tmp_path / "k_default" / "decisions.txt").write_text((CASES / name).read_text())
    return drift.decision_counts(tdcmeas, conditions, drift.channel_bench(), "k_default")


def test_decision_counts_of_the_channel_bench(tmp_path):
    # 63 and 127 counts: 62 < K + theta <= 63 and 126 < 2 K + theta <= 127
    counts, k = counted(tmp_path, "decisions_two_ramps.txt")
    assert counts == [63, 127]
    assert k == pytest.approx(64.0, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("decisions_stuck.txt", "k_default: CMP never rises"),
    ("decisions_garbled.txt", "k_default: .*non-numeric"),
    (None, "k_default: .*no such file"),
])
def test_decision_counts_fail(tmp_path, name, message):
    with pytest.raises(drift.tdcrun.RunError, match=message):
        counted(tmp_path, name)
