import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("comparator", ROOT / "benches" / "comparator.py")
comparator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator)
MeasureError = comparator.MeasureError


def read(name):
    return comparator.read_log((CASES / name).read_text())


# trip points

def test_trip_point_known_answer():
    _, probes, _ = read("comparator_plain.log")
    # the low search stays below at 3.25 mV and trips at 3.625 mV
    assert comparator.trip_point(probes["low"]) == pytest.approx((3.4375, 0.375))
    assert comparator.trip_point(probes["high"]) == pytest.approx((3.75, 0.1))


def test_trip_point_order_of_probes():
    probes = [(3.625, True), (1.0, False), (3.25, False), (4.0, True)]
    assert comparator.trip_point(probes) == comparator.trip_point(list(reversed(probes)))


def test_trip_point_one_side_seen():
    assert comparator.trip_point([(1.0, False), (2.0, False)]) is None
    assert comparator.trip_point([(1.0, True), (2.0, True)]) is None
    assert comparator.unseen_side([(1.0, True), (2.0, True)]) == "low"
    assert comparator.unseen_side([(1.0, False), (2.0, False)]) == "high"


def test_trip_point_not_monotonic():
    with pytest.raises(MeasureError, match="did not trip"):
        comparator.trip_point([(2.0, True), (2.5, False)])


def test_trip_point_no_probes():
    with pytest.raises(MeasureError, match="no probes"):
        comparator.trip_point([])


# kickback

def test_kick_known_answer():
    _, _, kicks = read("comparator_plain.log")
    # C1 drifts 0.1 uV a period unclocked and gains 0.6, 0.5 and 0.7 uV in the evaluated ones
    assert comparator.kick_per_evaluation(kicks["low"]) == pytest.approx((0.5, 0.1, 0.2))
    assert comparator.kick_per_evaluation(kicks["high"]) == pytest.approx((0.2, 0.1, 0.0))


def test_kick_wrong_count():
    with pytest.raises(MeasureError, match="kick values"):
        comparator.kick_per_evaluation([0.1] * 8)


# worst change

@pytest.mark.parametrize("changes, expected", [
    ({"cold": 0.3, "hot": -0.5}, ("hot", -0.5)),
    ({"hot": -0.5, "cold": 0.3}, ("hot", -0.5)),
    ({"cold": -0.2, "hot": 0.4}, ("hot", 0.4)),
    ({"hot": 0.4, "cold": -0.2}, ("hot", 0.4)),
])
def test_worst_change_both_orders(changes, expected):
    assert comparator.worst_change(changes) == expected


@pytest.mark.parametrize("changes", [{}, {"cold": float("nan")}])
def test_worst_change_bad(changes):
    with pytest.raises(MeasureError):
        comparator.worst_change(changes)


# log and points

def test_points_known_answer():
    points, probes, _ = read("comparator_points.log")
    comparator.check_points(points)
    assert points["1p08_m40"]["temp"] == -40.0
    nominal = comparator.trip_point(probes["1p2_27"])[0]
    cold = comparator.trip_point(probes["1p08_m40"])[0]
    assert cold - nominal == pytest.approx(-0.125)


@pytest.mark.parametrize("name, message", [
    ("comparator_redrawn.log", "mismatch changed"),
    ("comparator_wrong_temp.log", "not -40"),
    ("comparator_wrong_supply.log", "not 1.08"),
])
def test_points_bad(name, message):
    points, _, _ = read(name)
    with pytest.raises(MeasureError, match=message):
        comparator.check_points(points)


@pytest.mark.parametrize("name, message", [
    ("comparator_garbled.log", "not a number"),
    ("comparator_failed.log", "failed measure"),
    ("comparator_empty.log", "no point"),
])
def test_read_log_bad(name, message):
    with pytest.raises(MeasureError, match=message):
        read(name)


def test_sample_points_add_an_odd_corner():
    assert len(comparator.sample_points(1.2, 27.0)) == 5
    assert len(comparator.sample_points(1.32, 85.0)) == 5
    assert comparator.sample_points(1.26, 60.0)[-1] == ("corner", 1.26, 60.0)
