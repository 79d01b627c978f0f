import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("trip", ROOT / "benches" / "trip.py")
trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip)


def conditions_at(tmp_path, netlist_text):
    conditions = trip.tdcrun.Conditions.__new__(trip.tdcrun.Conditions)
    conditions.__dict__ = dict(folder=tmp_path, header=tmp_path / "h", netlist=tmp_path / "n.spice", vdd=1.2, temp=27.0)
    conditions.netlist.write_text(netlist_text)
    return conditions


def test_sweep_timing():
    # sync rises at 55.1 ns, so the ramp ends its residue on the edge at 62.5 ns
    assert trip.end_edge() == pytest.approx(62.5e-9, abs=1e-15)
    assert trip.sweep_end() == pytest.approx(312.5e-9, abs=1e-15)


def test_one_ramp_replaces_both_calibrations():
    bench = trip.one_ramp(trip.drift.channel_bench())
    assert re.findall(r"(?m)^vsync\s.*$", bench) == [trip.SYNC]
    assert re.findall(r"(?m)^vcalgo\s.*$", bench) == [trip.CALGO]
    assert re.findall(r"(?m)^vclr\s.*$", bench) == [trip.CLEAR]
    assert "xbclk  clk clkr vddd 0 sg13g2_buf_4" in bench


@pytest.mark.parametrize("name", ["vsync", "vclr"])
def test_one_ramp_needs_each_source(name):
    bench = re.sub(rf"(?m)^{name}\s.*$", "", trip.drift.channel_bench())
    with pytest.raises(trip.tdcrun.RunError, match=name):
        trip.one_ramp(bench)


def test_trip_deck_holds_the_plates(tmp_path):
    conditions = conditions_at(tmp_path, ".subckt tdc_channel EVT CLK VDDA VSS\n.ends\n")
    deck = trip.trip_deck(conditions, trip.drift.channel_bench(), 0.2, 1.0725e-6)
    assert "vc1 xch.c1 0 0.2\n" in deck
    assert "vc2 xch.c2 0 pwl(0 0.17 6.25e-08 0.17 3.125e-07 0.22)" in deck
    assert deck.index(".subckt tdc_channel_wiring") < deck.index("* one channel")
    assert deck.index("quit 1") < deck.index("wrdata trip.txt v(xch.c1) v(xch.c2) v(cmp)")
    assert "set num_threads=1" in deck


def test_trip_deck_keeps_the_schematic_wiring(tmp_path):
    conditions = conditions_at(tmp_path, ".subckt tdc_bias VBP VBC VDD VSS\n.ends tdc_bias\n")
    deck = trip.trip_deck(conditions, trip.drift.channel_bench(), 0.1, 1.0725e-6)
    assert ".subckt tdc_channel_wiring" not in deck
    assert "vc2 xch.c2 0 pwl(0 0.07 6.25e-08 0.07 3.125e-07 0.12)" in deck


def test_trip_deck_step_limit(tmp_path):
    conditions = conditions_at(tmp_path, "")
    deck = trip.trip_deck(conditions, trip.drift.channel_bench(), 0.1, 1.0725e-6)
    assert ".tran 10n 1.0725e-06 0 5e-11\n" in deck
