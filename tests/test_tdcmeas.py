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

T = 10e-9
U = 10e-9


def ideal_law(offset=0):
    codes = np.arange(64)
    return codes, U * (210 + codes + offset)


# tables

def test_read_columns_trim_table():
    codes, i2 = tdcmeas.read_columns(CASES / "meas_trim_ideal" / "trim_i2.txt", 2)
    assert len(codes) == 64
    assert codes[0] == 0 and codes[63] == 63
    assert i2[0] == pytest.approx(2.10e-6, rel=1e-12)
    assert i2[63] == pytest.approx(2.73e-6, rel=1e-12)


def test_read_wrdata_shared_scale():
    x, (first, second) = tdcmeas.read_wrdata(CASES / "meas_wrdata.txt", 2)
    assert x[5] == pytest.approx(5e-8, rel=1e-12)
    assert first[5] == pytest.approx(0.05, rel=1e-12)
    assert second[5] == pytest.approx(-0.1, rel=1e-12)


def test_read_wrdata_scale_mismatch():
    with pytest.raises(MeasureError, match="scale"):
        tdcmeas.read_wrdata(CASES / "meas_wrdata_scale.txt", 2)


@pytest.mark.parametrize("name, message", [
    ("meas_absent.txt", "no such file"),
    ("meas_empty.txt", "no data rows"),
    ("meas_nan.txt", "non-finite"),
    ("meas_ragged.txt", "fields"),
    ("meas_trim_garbled/trim_i2.txt", "non-numeric"),
])
def test_read_columns_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.read_columns(CASES / name, 2)


def test_read_columns_wrong_width():
    with pytest.raises(MeasureError, match="expected 4"):
        tdcmeas.read_columns(CASES / "meas_trim_ideal" / "trim_i2.txt", 4)


# ngspice figures

def test_read_figures_log():
    figures = tdcmeas.read_figures((CASES / "meas_figures.log").read_text())
    assert figures == {
        "tcross": 2.235434e-09,
        "vavg": 5.940087e-01,
        "delay": 7.354337e-10,
        "k": 63.37,
        "theta": 0.4375,
    }


def test_read_figures_names():
    text = "k = 63.37\ntheta = -0.25\n"
    assert tdcmeas.read_figures(text, ["k", "theta"]) == {"k": 63.37, "theta": -0.25}
    with pytest.raises(MeasureError, match="not found: width"):
        tdcmeas.read_figures(text, ["k", "width"])
    with pytest.raises(MeasureError, match="not found"):
        tdcmeas.read_figures("", ["k"])


@pytest.mark.parametrize("name", ["meas_figures_failed.log", "meas_figures_failed_value.log"])
def test_read_figures_failed_log(name):
    with pytest.raises(MeasureError, match="failed"):
        tdcmeas.read_figures((CASES / name).read_text())


@pytest.mark.parametrize("text, message", [
    ("k = 63.37\nk = 64.1\n", "twice"),
    ("k = nan\n", "non-finite"),
    ("k = -inf\n", "non-finite"),
    ("Error: measure  k  when(WHEN) : out of interval\n", "failed"),
])
def test_read_figures_bad_text(text, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.read_figures(text)


def test_read_figures_garbled_number_is_not_a_figure():
    with pytest.raises(MeasureError, match="not found"):
        tdcmeas.read_figures("k = 6.3.37\n", ["k"])


# crossing

def test_crossing_linear():
    t = np.arange(11.0)
    assert tdcmeas.crossing(t, t - 3.3) == pytest.approx(3.3, rel=1e-12)
    assert tdcmeas.crossing(t, 2 * t, level=1.0) == pytest.approx(0.5, rel=1e-12)
    assert tdcmeas.crossing(t, 3.3 - t, edge="fall") == pytest.approx(3.3, rel=1e-12)
    with pytest.raises(MeasureError, match="no rise"):
        tdcmeas.crossing(t, 3.3 - t, edge="rise")


def test_crossing_edges_of_a_triangle():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert tdcmeas.crossing(t, y, 0.25, "rise") == pytest.approx(0.25, rel=1e-12)
    assert tdcmeas.crossing(t, y, 0.25, "fall") == pytest.approx(1.75, rel=1e-12)


@pytest.mark.parametrize("t, y, edge, message", [
    ([0.0, 1.0, 2.0], [-1.0, -0.5, -0.1], "rise", "no rise"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0, 2.0], "up", "edge"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0], "rise", "increasing"),
    ([0.0, 1.0, 2.0], [-1.0, 1.0], "rise", "shape"),
    ([0.0, 1.0, 2.0], [-1.0, math.nan, 2.0], "rise", "non-finite"),
    ([0.0], [1.0], "rise", "fewer"),
])
def test_crossing_bad_input(t, y, edge, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.crossing(t, y, 0.0, edge)


# ramp and stretch factor

K = 63.37
SLOPE = 1e8
OFFSET = 2e-3
PHASE = 3.1e-9


def ramp_samples(residue, t_start):
    t = PHASE + T * np.arange(200)
    charge = np.clip(t - (t_start - residue), 0, residue)
    ramp = np.clip(t - t_start, 0, None)
    diff = SLOPE / K * ramp - SLOPE * charge - OFFSET
    return t, diff


def test_ramp_duration_known_ramp():
    t, diff = ramp_samples(T, 121.7e-9)
    expected = K * T + K * OFFSET / SLOPE
    assert tdcmeas.ramp_duration(t, diff, 121.7e-9) == pytest.approx(expected, rel=1e-9)


def test_ramp_duration_ignores_samples_before_start():
    t, diff = ramp_samples(2 * T, 231.4e-9)
    diff[t < 210e-9] = np.where(np.arange(np.count_nonzero(t < 210e-9)) % 2, 1e-3, -1e-3)
    expected = 2 * K * T + K * OFFSET / SLOPE
    assert tdcmeas.ramp_duration(t, diff, 231.4e-9) == pytest.approx(expected, rel=1e-9)


def test_ramp_duration_swapped_sign():
    t, diff = ramp_samples(T, 121.7e-9)
    with pytest.raises(MeasureError, match="not below"):
        tdcmeas.ramp_duration(t, -diff, 121.7e-9)


def test_ramp_duration_no_crossing():
    t, diff = ramp_samples(T, 121.7e-9)
    with pytest.raises(MeasureError, match="no rise"):
        tdcmeas.ramp_duration(t[:60], diff[:60], 121.7e-9)


def test_stretch_factor_from_ramps():
    t, diff = ramp_samples(T, 121.7e-9)
    duration_a = tdcmeas.ramp_duration(t, diff, 121.7e-9)
    t, diff = ramp_samples(2 * T, 231.4e-9)
    duration_b = tdcmeas.ramp_duration(t, diff, 231.4e-9)

    assert tdcmeas.stretch_factor(duration_a, duration_b, T, 2 * T) == pytest.approx(K, rel=1e-9)
    swapped = tdcmeas.stretch_factor(duration_a, duration_b, 2 * T, T)
    assert swapped == pytest.approx(-K, rel=1e-9)
    assert swapped != pytest.approx(K, rel=0.01)


def test_stretch_factor_bad_input():
    with pytest.raises(MeasureError, match="equal"):
        tdcmeas.stretch_factor(633.7e-9, 1267.4e-9, T, T)
    with pytest.raises(MeasureError, match="non-finite"):
        tdcmeas.stretch_factor(math.nan, 1267.4e-9, T, 2 * T)


# constants from counts

def counts(k, theta, plan):
    return [(math.ceil(k * ratio * periods + theta), ratio, periods) for ratio, periods in plan]


NEIGHBOURS = [(ratio, periods) for ratio in (238 / 237, 1.0, 238 / 239) for periods in (1, 2)]


def test_constants_hand_values():
    # 64 < K + theta <= 65 and 128 < 2 K + theta <= 129
    k, theta, one, two = tdcmeas.constants_from_counts([(65, 1.0, 1), (129, 1.0, 2)])
    assert (k, theta, one, two) == pytest.approx((64.0, 0.5, 1.0, 1.0), abs=1e-9)


def test_constants_follow_the_counts():
    # one count more at two periods is half a count more of K, and none of theta at zero periods
    k, theta, _, _ = tdcmeas.constants_from_counts([(65, 1.0, 1), (131, 1.0, 2)])
    assert (k, theta) == pytest.approx((66.0, -1.5), abs=1e-9)
    k, theta, _, _ = tdcmeas.constants_from_counts([(33, 1.0, 1), (65, 1.0, 2)])
    assert (k, theta) == pytest.approx((32.0, 0.5), abs=1e-9)


def test_constants_any_order():
    points = counts(64.3, 0.37, NEIGHBOURS)
    first = tdcmeas.constants_from_counts(points)
    second = tdcmeas.constants_from_counts(points[::-1])
    assert first == pytest.approx(second, abs=1e-9)


@pytest.mark.parametrize("k", [62.9, 63.55, 64.0, 64.31, 65.2])
@pytest.mark.parametrize("theta", [-0.4, 0.05, 0.77])
def test_constants_bound_the_residues(k, theta):
    found_k, found_theta, one, two = tdcmeas.constants_from_counts(counts(k, theta, NEIGHBOURS))
    assert max(one, two) <= 0.5 + 1e-9
    for residue in (1.0, 1.37, 2.0):
        assert abs(found_k * residue + found_theta - (k * residue + theta)) <= max(one, two) / 2 + 1e-9


@pytest.mark.parametrize("points, message", [
    ([(65, 1.0, 1), (129, 1.0, 2), (67, 1.0, 1)], "disagree"),
    ([(65, 1.0, 1), (65, 1.0, 1)], "two different"),
    ([(65.5, 1.0, 1), (129, 1.0, 2)], "integer"),
    ([(65, math.nan, 1), (129, 1.0, 2)], "not positive"),
    ([(65, 1.0, -1), (129, 1.0, 2)], "not positive"),
    ([], "two different"),
])
def test_constants_bad_counts(points, message):
    with pytest.raises(MeasureError, match=message):
        tdcmeas.constants_from_counts(points)


# trim

def test_trim_table_ideal_file():
    codes, i2 = tdcmeas.read_columns(CASES / "meas_trim_ideal" / "trim_i2.txt", 2)
    ratio, figures = tdcmeas.trim_table(codes, i2)
    assert ratio[28] == pytest.approx(1.0, rel=1e-12)
    assert ratio[0] == pytest.approx(238 / 210, rel=1e-9)
    assert figures["low_ratio"] == pytest.approx(238 / 273, rel=1e-9)
    assert figures["high_ratio"] == pytest.approx(238 / 210, rel=1e-9)
    assert figures["max_step_pct"] == pytest.approx(100 / 210, rel=1e-9)
    assert figures["reversals"] == 0


def test_trim_table_faulty_file():
    codes, i2 = tdcmeas.read_columns(CASES / "meas_trim_faulty" / "trim_i2.txt", 2)
    _, figures = tdcmeas.trim_table(codes, i2)
    assert figures["reversals"] == 1
    assert figures["max_step_pct"] == pytest.approx(100 * 3 / 259, rel=1e-9)
    assert figures["low_ratio"] == pytest.approx(238 / 275, rel=1e-9)
    assert figures["high_ratio"] == pytest.approx(238 / 210, rel=1e-9)


def test_trim_table_reversed_law():
    codes = np.arange(64)
    _, figures = tdcmeas.trim_table(codes, U * (273 - codes))
    assert figures["reversals"] == 63
    assert figures["low_ratio"] == pytest.approx(245 / 273, rel=1e-9)
    assert figures["high_ratio"] == pytest.approx(245 / 210, rel=1e-9)
    assert figures["max_step_pct"] == pytest.approx(100 / 210, rel=1e-9)


def test_trim_table_largest_step_both_orders():
    codes, i2 = ideal_law()
    early = i2 + 3 * U * (codes >= 5) + 2 * U * (codes >= 55)
    late = i2 + 2 * U * (codes >= 5) + 3 * U * (codes >= 55)
    assert tdcmeas.trim_table(codes, early)[1]["max_step_pct"] == pytest.approx(400 / 214, rel=1e-9)
    assert tdcmeas.trim_table(codes, late)[1]["max_step_pct"] == pytest.approx(400 / 266, rel=1e-9)


def test_trim_table_any_row_order():
    codes, i2 = ideal_law()
    order = np.random.default_rng(7).permutation(64)
    ratio, figures = tdcmeas.trim_table(codes[order], i2[order])
    assert ratio[0] == pytest.approx(238 / 210, rel=1e-12)
    assert figures["reversals"] == 0
    assert figures["low_ratio"] == pytest.approx(238 / 273, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("meas_trim_short", "once each"),
    ("meas_trim_repeat", "once each"),
])
def test_trim_table_bad_file(name, message):
    codes, i2 = tdcmeas.read_columns(CASES / name / "trim_i2.txt", 2)
    with pytest.raises(MeasureError, match=message):
        tdcmeas.trim_table(codes, i2)


def test_trim_table_bad_values():
    codes, i2 = ideal_law()
    with pytest.raises(MeasureError, match="integer"):
        tdcmeas.trim_table(codes + 0.5, i2)
    with pytest.raises(MeasureError, match="once each"):
        tdcmeas.trim_table(codes + 1, i2)
    with pytest.raises(MeasureError, match="positive"):
        tdcmeas.trim_table(codes, np.where(codes == 40, 0.0, i2))
    with pytest.raises(MeasureError, match="shape"):
        tdcmeas.trim_table(codes, i2[:63])


def test_pick_code_both_sides_of_target():
    codes, i2 = ideal_law()
    assert tdcmeas.pick_code(60.0, codes, i2) == (13, pytest.approx(60 * 238 / 223, rel=1e-12))
    assert tdcmeas.pick_code(68.0, codes, i2) == (43, pytest.approx(68 * 238 / 253, rel=1e-12))
    assert tdcmeas.pick_code(64.0, codes, i2) == (28, pytest.approx(64.0, rel=1e-12))


def test_pick_code_any_row_order():
    codes, i2 = ideal_law()
    order = np.random.default_rng(11).permutation(64)
    assert tdcmeas.pick_code(60.0, codes[order], i2[order])[0] == 13


def test_pick_code_bad_input():
    codes, i2 = ideal_law()
    with pytest.raises(MeasureError, match="positive"):
        tdcmeas.pick_code(0.0, codes, i2)
    with pytest.raises(MeasureError, match="once each"):
        tdcmeas.pick_code(64.0, codes[:63], i2[:63])



def test_stretch_ratios_follow_the_law():
    codes, i2 = ideal_law()
    assert tdcmeas.stretch_ratios(codes, i2, 28, [27, 28, 40]) == pytest.approx([238 / 237, 1.0, 238 / 250])
    with pytest.raises(MeasureError):
        tdcmeas.stretch_ratios(codes, i2, 28, [64])
    with pytest.raises(MeasureError):
        tdcmeas.stretch_ratios(codes[:60], i2[:60], 28, [27])


def test_neighbour_codes_inside_the_range():
    assert tdcmeas.neighbour_codes(30) == [29, 30, 31]
    assert tdcmeas.neighbour_codes(0) == [0, 1, 2]
    assert tdcmeas.neighbour_codes(63) == [61, 62, 63]
    with pytest.raises(MeasureError):
        tdcmeas.neighbour_codes(64)


# conversion

def test_interval_hand_values():
    assert tdcmeas.interval_lsb(3, 100, 80, 64.0, 62.5, 0.5, 0.25) == pytest.approx(209.836, rel=1e-12)
    assert tdcmeas.interval_lsb(3, 80, 100, 62.5, 64.0, 0.25, 0.5) == pytest.approx(174.164, rel=1e-12)


def test_interval_of_a_known_event_pair():
    start, stop = 2.37e-9, 39.67e-9
    k1, k2, theta1, theta2 = 63.37, 64.8, 0.4375, 0.61
    r1 = 2 * T - start
    r2 = 5 * T - stop
    n1 = math.ceil(k1 * r1 / T + theta1)
    n2 = math.ceil(k2 * r2 / T + theta2)

    lsb = tdcmeas.interval_lsb(3, n1, n2, k1, k2, theta1, theta2)
    assert abs(lsb - (stop - start) / (T / 64)) < 64 / min(k1, k2)


def test_interval_bad_stretch():
    with pytest.raises(MeasureError, match="positive"):
        tdcmeas.interval_lsb(3, 100, 80, 0.0, 62.5, 0.5, 0.25)


@pytest.mark.parametrize("values, expected", [
    ([1.5, -3.0, 2.0], -3.0),
    ([-1.5, 3.0, -2.0], 3.0),
    ([2.0, -3.0], -3.0),
    ([-3.0, 2.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
])
def test_worst(values, expected):
    assert tdcmeas.worst(values) == expected


def test_worst_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        tdcmeas.worst([])
    with pytest.raises(MeasureError, match="non-finite"):
        tdcmeas.worst([1.0, math.nan])


def test_law_ratios_from_the_law_alone():
    # k falls as the code rises, so a higher neighbour has a ratio below one
    assert tdcmeas.law_ratios(28, [27, 28, 29]) == pytest.approx([236 / 235, 1.0, 236 / 237])
    assert tdcmeas.law_ratios(0, [63]) == pytest.approx([208 / 271])
    assert tdcmeas.law_ratios(28, [29], base=100) == pytest.approx([128 / 129])
    with pytest.raises(tdcmeas.MeasureError):
        tdcmeas.law_ratios(28, [64])
    with pytest.raises(tdcmeas.MeasureError):
        tdcmeas.law_ratios(-1, [27])


# comparator decisions

ENDS = (62.5e-9, 932.5e-9)
RELEASES = (840e-9, 2430e-9)


def decisions(name):
    t, (cmp,) = tdcmeas.read_wrdata(CASES / name, 1)
    return t, cmp


def test_decision_count_both_ramps():
    # cmp rises 0.35 ns after edge 63 of the first ramp and 0.3 ns after edge 127 of the second
    t, cmp = decisions("decisions_two_ramps.txt")
    counts = [tdcmeas.decision_count(t, cmp, end, release, T, 0.6) for end, release in zip(ENDS, RELEASES)]
    assert counts == [63, 127]


def test_decision_count_at_the_end_edge():
    t = np.array([0.0, 62.8e-9, 62.9e-9, 900e-9])
    cmp = np.array([0.0, 0.0, 1.2, 1.2])
    assert tdcmeas.decision_count(t, cmp, 62.5e-9, 840e-9, T, 0.6) == 0


def test_decision_count_follows_the_level():
    # a slow edge crosses 0.3 V in the evaluation of edge 3 and 0.9 V in that of edge 4
    t = np.array([0.0, 90e-9, 110e-9, 900e-9])
    cmp = np.array([0.0, 0.0, 1.2, 1.2])
    assert tdcmeas.decision_count(t, cmp, 62.5e-9, 840e-9, T, 0.3) == 3
    assert tdcmeas.decision_count(t, cmp, 62.5e-9, 840e-9, T, 0.9) == 4


def test_decision_count_ignores_a_fall():
    t, cmp = decisions("decisions_two_ramps.txt")
    with pytest.raises(MeasureError, match="already high"):
        tdcmeas.decision_count(t, 1.2 - cmp, ENDS[1], RELEASES[1], T, 0.6)


@pytest.mark.parametrize("name, ramp, message", [
    ("decisions_stuck.txt", 1, "never rises"),
    ("decisions_held.txt", 1, "already high"),
    ("decisions_short.txt", 1, "not over its ramp"),
])
def test_decision_count_bad_record(name, ramp, message):
    t, cmp = decisions(name)
    with pytest.raises(MeasureError, match=message):
        tdcmeas.decision_count(t, cmp, ENDS[ramp], RELEASES[ramp], T, 0.6)


def test_decision_count_rise_after_release():
    t, cmp = decisions("decisions_two_ramps.txt")
    with pytest.raises(MeasureError, match="never rises"):
        tdcmeas.decision_count(t, cmp, ENDS[1], 1000e-9, T, 0.6)


@pytest.mark.parametrize("name, message", [
    ("decisions_garbled.txt", "non-numeric"),
    ("decisions_absent.txt", "no such file"),
])
def test_decisions_unreadable(name, message):
    with pytest.raises(MeasureError, match=message):
        decisions(name)


# trip point

def trip_record(name):
    t, (c1, c2, cmp) = tdcmeas.read_wrdata(CASES / name, 3)
    return t, c1, c2, cmp


def test_trip_point_known_sweep():
    # c1 at 0.1 V, c2 from -50 mV at 62.5 ns up 2 mV a period, cmp rises 0.3 ns after edge 16
    t, c1, c2, cmp = trip_record("trip_record.txt")
    trip, index = tdcmeas.trip_point(t, c1, c2, cmp, 62.5e-9, 1067.5e-9, T, 0.6)
    assert index == 16
    assert trip == pytest.approx(-0.118, abs=1e-9)


def test_trip_point_swapped_plates():
    t, c1, c2, cmp = trip_record("trip_record.txt")
    trip, _ = tdcmeas.trip_point(t, c2, c1, cmp, 62.5e-9, 1067.5e-9, T, 0.6)
    assert trip == pytest.approx(0.118, abs=1e-9)


def test_trip_point_at_the_first_evaluation():
    t, c1, c2, cmp = trip_record("trip_first.txt")
    assert tdcmeas.trip_point(t, c1, c2, cmp, 62.5e-9, 1067.5e-9, T, 0.6) == (pytest.approx(-0.15, abs=1e-9), 0)


def test_trip_point_never_trips():
    t, c1, c2, cmp = trip_record("trip_record.txt")
    with pytest.raises(MeasureError, match="never rises"):
        tdcmeas.trip_point(t, c1, c2, np.zeros(len(t)), 62.5e-9, 1067.5e-9, T, 0.6)


def test_trip_point_short_plate():
    t, c1, c2, cmp = trip_record("trip_record.txt")
    with pytest.raises(MeasureError, match="shape"):
        tdcmeas.trip_point(t, c1[:-1], c2, cmp, 62.5e-9, 1067.5e-9, T, 0.6)


def test_trip_record_wrong_width():
    with pytest.raises(MeasureError, match="fields"):
        trip_record("decisions_two_ramps.txt")

