import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("supply", ROOT / "benches" / "supply.py")
supply = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply)
SupplyError = supply.SupplyError

# supply_record.txt: PD high up to 41 ns, with vdda -12.3 uA and vddd 4 uA, then vdda -0.12 mA with a
# zero-mean triangle and vddd a 2 mA pulse 0.8 ns wide a period; the pin drivers 2.4 uA throughout; the
# gated clock from 42.5 ns; start and stop ramps from 112.5 and 142.5 ns, up to 250 ns
VDDA_MA = 0.12
VDDD_MA = 0.16
PINS_MA = 0.0024
PD_VDDA_MA = 0.0123
PD_VDDD_MA = 0.004


def record(name="supply_record.txt"):
    return supply.read_record(CASES / name, supply.STOP_TIME)


# averaging

def test_known_answer():
    time, vectors = record()
    found = supply.currents(time, vectors, supply.BEGIN, supply.END)
    assert found["vdda_ma"] == pytest.approx(VDDA_MA, rel=1e-6)
    assert found["vddd_ma"] == pytest.approx(VDDD_MA, rel=1e-6)
    assert found["current_ma"] == pytest.approx(VDDA_MA + VDDD_MA, rel=1e-6)
    assert found["pins_ma"] == pytest.approx(PINS_MA, rel=1e-6)


def test_power_down_known_answer():
    time, vectors = record()
    found = supply.currents(time, vectors, supply.PD_BEGIN, supply.PD_END)
    assert found["vdda_ma"] == pytest.approx(PD_VDDA_MA, rel=1e-6)
    assert found["vddd_ma"] == pytest.approx(PD_VDDD_MA, rel=1e-6)
    assert found["current_ma"] == pytest.approx(PD_VDDA_MA + PD_VDDD_MA, rel=1e-6)
    assert found["pins_ma"] == pytest.approx(PINS_MA, rel=1e-6)


def test_power_down_and_conversion_windows_apart():
    time, vectors = record()
    asleep = supply.currents(time, vectors, supply.PD_BEGIN, supply.PD_END)
    awake = supply.currents(time, vectors, supply.BEGIN, supply.END)
    assert awake["vdda_ma"] > 5 * asleep["vdda_ma"] and awake["vddd_ma"] > 5 * asleep["vddd_ma"]


def test_window_phase_does_not_matter():
    time, vectors = record()
    for begin in (90e-9, 94.3e-9, 101.1e-9):
        found = supply.currents(time, vectors, begin, begin + 10 * supply.PERIOD)
        assert found["vddd_ma"] == pytest.approx(VDDD_MA, rel=1e-6)


def test_average_divides_by_window():
    time = np.array([0.0, 5e-9, 5e-9, 10e-9, 20e-9])
    values = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert supply.average(time, values, 0.0, 10e-9) == pytest.approx(0.5, rel=1e-12)
    assert supply.average(time, values, 5e-9, 10e-9) == pytest.approx(1.0, rel=1e-12)
    assert supply.average(time, values, 2.5e-9, 7.5e-9) == pytest.approx(0.5, rel=1e-12)


def test_average_interpolates_window_edges():
    time = np.array([0.0, 10e-9])
    values = np.array([0.0, 10.0])
    assert supply.average(time, values, 2e-9, 4e-9) == pytest.approx(3.0, rel=1e-12)
    assert supply.average(time, values, 6e-9, 8e-9) == pytest.approx(7.0, rel=1e-12)


@pytest.mark.parametrize("begin, end", [(150e-9, 150e-9), (160e-9, 150e-9), (-1e-9, 50e-9), (230e-9, 270e-9)])
def test_average_bad_window(begin, end):
    time, vectors = record()
    with pytest.raises(SupplyError):
        supply.average(time, vectors["vddd"], begin, end)


# sign and zero

def test_delivered_current_reads_positive():
    time, vectors = record()
    found = supply.currents(time, vectors, supply.BEGIN, supply.END)
    assert found["vdda_ma"] > 0 and found["vddd_ma"] > 0


@pytest.mark.parametrize("name, message", [("vdda", "VDDA"), ("vddd", "VDDD"), ("pins", "pin drivers")])
def test_absorbed_current_fails(name, message):
    time, vectors = record()
    vectors = dict(vectors, **{name: -vectors[name]})
    with pytest.raises(SupplyError, match=message):
        supply.currents(time, vectors, supply.BEGIN, supply.END)


def test_zero_vddd_fails():
    time, vectors = record()
    vectors = dict(vectors, vddd=np.zeros_like(time))
    with pytest.raises(SupplyError, match="draws nothing"):
        supply.currents(time, vectors, supply.BEGIN, supply.END)


def test_supplies_not_swapped():
    time, vectors = record()
    swapped = dict(vectors, vdda=vectors["vddd"], vddd=vectors["vdda"])
    found = supply.currents(time, swapped, supply.BEGIN, supply.END)
    assert found["vdda_ma"] == pytest.approx(VDDD_MA, rel=1e-6)
    assert found["vddd_ma"] == pytest.approx(VDDA_MA, rel=1e-6)


def test_pins_not_counted_in_macro():
    time, vectors = record()
    doubled = dict(vectors, pins=10 * vectors["pins"])
    found = supply.currents(time, doubled, supply.BEGIN, supply.END)
    assert found["current_ma"] == pytest.approx(VDDA_MA + VDDD_MA, rel=1e-6)
    assert found["pins_ma"] == pytest.approx(10 * PINS_MA, rel=1e-6)


# record files

@pytest.mark.parametrize("name", ["supply_absent.txt", "supply_garbled.txt", "supply_ragged.txt", "meas_empty.txt"])
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        record(name)


def test_cut_transient_fails():
    with pytest.raises(SupplyError, match="stopped"):
        record("supply_short.txt")


def test_too_few_vectors_fails():
    with pytest.raises(ValueError):
        supply.read_record(CASES / "meas_wrdata.txt", supply.STOP_TIME)


# conversion running in the window

def test_conversion_runs():
    time, vectors = record()
    supply.check_conversion(time, vectors, supply.BEGIN, supply.END, 1.2)


def test_conversion_window_before_stop_ramp_fails():
    time, vectors = record()
    with pytest.raises(SupplyError, match="stop ramp"):
        supply.check_conversion(time, vectors, 125e-9, 225e-9, 1.2)


@pytest.mark.parametrize("change, message", [
    (lambda v, t: dict(v, start_ramp=np.where(t > 220e-9, 0.0, v["start_ramp"])), "start ramp"),
    (lambda v, t: dict(v, stop_c2=np.zeros_like(t)), "stop C2 rises"),
    (lambda v, t: dict(v, start_c2=3 * v["start_c2"]), "start C2 rises"),
    (lambda v, t: dict(v, stop_c1=np.where(t > 230e-9, 0.02, v["stop_c1"])), "stop C2 has crossed"),
    (lambda v, t: dict(v, start_c1=np.zeros_like(t)), "start C1 holds"),
    (lambda v, t: dict(v, stop_c1=np.full_like(t, 0.5)), "stop C1 holds"),
    (lambda v, t: dict(v, start_fine0=np.zeros_like(t)), "start fine counter"),
    (lambda v, t: dict(v, stop_fine0=np.full_like(t, 1.2)), "stop fine counter"),
])
def test_conversion_faults(change, message):
    time, vectors = record()
    with pytest.raises(SupplyError, match=message):
        supply.check_conversion(time, change(vectors, time), supply.BEGIN, supply.END, 1.2)


# record against ngspice's own averages

def test_ngspice_averages_agree():
    figures = {"vdda_ma": 0.09, "vddd_ma": 0.35}
    supply.check_against_ngspice({"vdda_avg": -0.0902e-3, "vddd_avg": -0.3489e-3}, figures, "")
    supply.check_against_ngspice({"pd_vdda_avg": -15.1e-6, "pd_vddd_avg": -1.36e-6},
                                 {"vdda_ma": 0.01503, "vddd_ma": 0.00132}, "pd_")


@pytest.mark.parametrize("own, message", [
    ({"vdda_avg": -0.0920e-3, "vddd_avg": -0.35e-3}, "vdda"),
    ({"vdda_avg": -0.09e-3, "vddd_avg": -0.343e-3}, "vddd"),
    ({"vdda_avg": 0.09e-3, "vddd_avg": -0.35e-3}, "vdda"),
])
def test_ngspice_averages_differ(own, message):
    with pytest.raises(SupplyError, match=message):
        supply.check_against_ngspice(own, {"vdda_ma": 0.09, "vddd_ma": 0.35}, "")


def test_ngspice_power_down_floor():
    asleep = {"vdda_ma": 0.01503, "vddd_ma": 0.00132}
    with pytest.raises(SupplyError, match="pd_vddd"):
        supply.check_against_ngspice({"pd_vdda_avg": -15.03e-6, "pd_vddd_avg": -1.5e-6}, asleep, "pd_")


# power-down window

def test_power_down_holds():
    time, vectors = record()
    supply.check_power_down(time, vectors, supply.PD_BEGIN, supply.PD_END, 1.2)


def test_power_down_window_after_release_fails():
    time, vectors = record()
    with pytest.raises(SupplyError, match="PD drops"):
        supply.check_power_down(time, vectors, supply.PD_BEGIN + 20e-9, supply.PD_END + 20e-9, 1.2)


@pytest.mark.parametrize("change, message", [
    (lambda v, t: dict(v, pd=np.where((t > 20e-9) & (t < 25e-9), 0.0, v["pd"])), "PD drops"),
    (lambda v, t: dict(v, gclk=np.where(np.abs(np.mod(t, 10e-9) - 5e-9) < 1e-12, 1.2, 0.0)), "gated clock"),
    (lambda v, t: dict(v, start_c1=np.full_like(t, 0.05)), "start C1"),
    (lambda v, t: dict(v, stop_c2=np.where(t < 30e-9, 0.3, v["stop_c2"])), "stop C2"),
])
def test_power_down_faults(change, message):
    time, vectors = record()
    with pytest.raises(SupplyError, match=message):
        supply.check_power_down(time, change(vectors, time), supply.PD_BEGIN, supply.PD_END, 1.2)


def test_power_down_empty_window_fails():
    time, vectors = record()
    with pytest.raises(SupplyError, match="no record"):
        supply.check_power_down(time, vectors, 300e-9, 310e-9, 1.2)


# routed netlist pins

def rtl_ports():
    text = (ROOT / "rtl" / "tdc_control.sv").read_text()
    header = re.search(r"module tdc_control \((.*?)\);", text, re.S).group(1)
    ports = []
    for direction, width, name in re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        ports += [f"{name}.{bit}" for bit in range(int(width), -1, -1)] if width else [name]
    return ports


def test_ports_follow_rtl():
    assert supply.PORTS == rtl_ports() + ["VDD", "VSS"]
    assert len(supply.PORTS) == 68


ROUTED = CASES / "supply_routed.spice"
RTL = CASES / "supply_rtl.sv"


def test_subckt_pins_with_continuations():
    found = supply.subckt_pins(ROUTED)
    assert sorted(found) == sorted(supply.PORTS)
    assert found[:3] == ["arm_start", "arm_stop", "beg_start"]


class Here:
    def preamble(self, title):
        return title


def logic_nodes(deck, pins):
    logic = next(line for line in deck.splitlines() if line.startswith("xlogic "))
    assert logic.split()[-1] == "tdc_control_routed"
    return dict(zip(pins, logic.split()[1:-1]))


def test_deck_connects_by_name():
    deck = supply.deck(Here(), ROUTED, RTL)
    nodes = logic_nodes(deck, supply.subckt_pins(ROUTED))
    assert nodes["clk"] == "gclk"
    assert nodes["cal.1"] == "cal1"
    assert nodes["sync_stop"] == "sync_stop"
    assert nodes["code.0"] == "code0"
    assert (nodes["VDD"], nodes["VSS"]) == ("vddd", "0")
    core = next(line for line in deck.splitlines() if line.startswith("xcore "))
    assert core.split()[1:6] == ["start", "stop", "clk", "gclk", "ibias"]


def rewritten(tmp_path, old, new):
    path = tmp_path / "routed.spice"
    path.write_text(ROUTED.read_text().replace(old, new))
    return path


def test_swapped_pins_follow_their_names(tmp_path):
    routed = rewritten(tmp_path, "sync_start sync_stop", "sync_stop sync_start")
    nodes = logic_nodes(supply.deck(Here(), routed, RTL), supply.subckt_pins(routed))
    assert nodes["sync_start"] == "sync_start" and nodes["sync_stop"] == "sync_stop"


@pytest.mark.parametrize("old, new", [("sync_start sync_stop", "sync_start"),
                                      ("sync_start sync_stop", "sync_start sync_start"),
                                      ("code.0", "code.00")])
def test_wrong_pins_fail(tmp_path, old, new):
    with pytest.raises(SupplyError, match="pins differ"):
        supply.deck(Here(), rewritten(tmp_path, old, new), RTL)


def test_routed_from_other_rtl_fails(tmp_path):
    other = tmp_path / "tdc_control.sv"
    other.write_text(RTL.read_text() + "\n")
    with pytest.raises(SupplyError, match="routed from another"):
        supply.deck(Here(), ROUTED, other)


def test_routed_without_digest_fails(tmp_path):
    with pytest.raises(SupplyError, match="names no digest"):
        supply.deck(Here(), rewritten(tmp_path, "* rtl sha256", "* rtl"), RTL)


def test_routed_missing_fails(tmp_path):
    with pytest.raises(SupplyError, match="missing"):
        supply.deck(Here(), tmp_path / "absent.spice", RTL)


def test_committed_routed_netlist_is_of_this_rtl():
    supply.check_routed(supply.ROUTED, supply.RTL)


def test_pin_drivers_on_their_own_supply():
    deck = supply.deck(Here(), ROUTED, RTL)
    drivers = [line.split() for line in deck.splitlines() if line.startswith("xb")]
    assert len(drivers) == 7
    assert all(words[3] == "pins" for words in drivers)


@pytest.mark.parametrize("name", ["supply_absent.spice", "supply_record.txt"])
def test_missing_subckt_fails(name):
    with pytest.raises(SupplyError):
        supply.subckt_pins(CASES / name)


# stimulus

def test_pwl_starts_at_its_initial_level():
    assert supply.pwl(1, [(1e-9, 0)]) == "pwl(0 {vddd} 1e-09 {vddd} 1.1e-09 0)"
    assert supply.pwl(0, [(2e-9, 1), (3e-9, 1)]) == "pwl(0 0 2e-09 0 2.1e-09 {vddd})"
    assert supply.pwl(0, []) == "pwl(0 0)"


def second_edge_after(time):
    first = np.ceil((time - supply.edge(0)) / supply.PERIOD)
    return supply.edge(first + 1)


def test_window_follows_both_end_edges():
    assert supply.STOP - supply.START == pytest.approx(37.3e-9, abs=1e-15)
    assert supply.END - supply.BEGIN == pytest.approx(supply.PERIODS * supply.PERIOD, abs=1e-15)
    assert supply.PERIODS >= 10
    assert supply.BEGIN > second_edge_after(supply.STOP) > second_edge_after(supply.START)
    assert supply.STOP_TIME > supply.END


def test_power_down_window_precedes_release():
    assert supply.PD_END - supply.PD_BEGIN == pytest.approx(supply.PD_PERIODS * supply.PERIOD, abs=1e-15)
    assert supply.edge(0) < supply.PD_BEGIN < supply.PD_END < supply.RELEASE
    # PD falls in the clock's low half, so the gated clock's first edge is edge FIRST
    assert supply.edge(supply.FIRST) - supply.PERIOD / 2 < supply.RELEASE < supply.edge(supply.FIRST)
    assert supply.RELEASE < supply.START
    assert supply.STIMULUS["pd"] == (1, [(supply.RELEASE, 0)])
