import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
BLOCKS = model.DECKS["blocks"][1]


def test_block_figures_read_by_name():
    found = model.printed((CASES / "blocks.log").read_text(), BLOCKS, "blocks")
    assert found["i1_low"] == pytest.approx(16.17198e-6, rel=1e-9)
    assert found["i2_high"] == pytest.approx(1.878251e-6, rel=1e-9)
    assert found["c2_total"] == pytest.approx(10.64929e-12, rel=1e-9)


@pytest.mark.parametrize("case", ["blocks_missing.log", "blocks_garbled.log", "blocks_nan.log"])
def test_bad_block_figures_fail(case):
    with pytest.raises(model.tdcrun.RunError):
        model.printed((CASES / case).read_text(), BLOCKS, "blocks")


def test_repeated_figure_fails():
    text = (CASES / "blocks.log").read_text() + "c1_total = 1.4e-12\n"
    with pytest.raises(model.tdcrun.RunError):
        model.printed(text, BLOCKS, "blocks")


def test_trim_law_known_weights():
    codes = np.arange(64)
    weights = [1.70e-6, 8.1e-9, 16.0e-9, 32.3e-9, 63.5e-9, 128.9e-9, 255.0e-9]
    i2 = weights[0] + sum(((codes >> bit) & 1) * weights[bit + 1] for bit in range(6))
    base, bits, residual = model.trim_law(codes[::-1], i2[::-1])
    assert base == pytest.approx(weights[0], rel=1e-9)
    assert bits == pytest.approx(weights[1:], rel=1e-6)
    assert residual < 1e-9


def test_trim_law_residual_of_a_bent_table():
    codes = np.arange(64)
    i2 = 1.7e-6 + 10e-9 * codes
    i2[40] *= 1.01
    assert model.trim_law(codes, i2)[2] > 0.004


@pytest.mark.parametrize("codes, i2", [
    (np.arange(63), np.ones(63)),
    (np.r_[np.arange(63), 5], np.ones(64)),
    (np.arange(64), np.r_[np.ones(63), np.nan]),
    (np.arange(64), np.r_[np.ones(63), -1.0]),
])
def test_bad_trim_table_fails(codes, i2):
    with pytest.raises(model.tdcrun.RunError):
        model.trim_law(codes, i2)


def test_reference_level_and_slope_sign():
    # 16 uA at 0.10 V falling 1 nA/V: 15.99993 uA at 0.17 V, fall +1 nA/V
    value, fall = model.at_reference(16.0e-6, 16.0e-6 - 0.15e-9)
    assert value == pytest.approx(16.0e-6 - 0.07e-9, rel=1e-12)
    assert fall == pytest.approx(1.0e-9, rel=1e-9)
    value, fall = model.at_reference(16.0e-6, 16.0e-6 + 0.15e-9)
    assert fall == pytest.approx(-1.0e-9, rel=1e-9)


def test_offset_line_known_and_in_either_order():
    # 3.8 mV at 0.15 V rising to 4.0 mV at 0.31 V: 1.25 mV/V, 3.825 mV at 0.17 V
    for trips in ({0.15: 3.8e-3, 0.31: 4.0e-3}, {0.31: 4.0e-3, 0.15: 3.8e-3}):
        offset, slope = model.offset_line(trips)
        assert offset == pytest.approx(3.825e-3, rel=1e-9)
        assert slope == pytest.approx(1.25e-3, rel=1e-9)
    offset, slope = model.offset_line({0.15: 4.0e-3, 0.31: 3.8e-3})
    assert slope == pytest.approx(-1.25e-3, rel=1e-9)


def test_offset_line_needs_two_levels():
    with pytest.raises(ValueError):
        model.offset_line({0.15: 3.8e-3})


def edge_parameters():
    return {"I1": 16e-6, "G1": 0.0, "C1": 1.4e-12, "END_DELAY": 0.3, "LEAK1": 0.0, "KICK1": 0.0}


def test_edge_charge_known_and_sign():
    # 16 uA for 9.8 ns on 1.4 pF is 112 mV; C1 held 2 mV lower carries -2.8 fC
    assert model.edge_charge(edge_parameters(), 0.110, 10.0, 0.5) == pytest.approx(-2.8e-15, rel=1e-6)
    assert model.edge_charge(edge_parameters(), 0.114, 10.0, 0.5) == pytest.approx(2.8e-15, rel=1e-6)


def test_edge_charge_takes_off_leakage_and_kick():
    parameters = dict(edge_parameters(), LEAK1=1.4e-6, KICK1=1e-3)
    # 1.4 uA over the 7.2 ns hold takes 7.2 mV off C1, one evaluation puts 1 mV on
    assert model.edge_charge(parameters, 0.1058, 10.0, 0.5) == pytest.approx(0.0, abs=1e-21)


def test_charged_follows_the_source_conductance():
    assert model.charged(16e-6, 0.0, 1.4e-12, 9.8e-9) == pytest.approx(0.112, rel=1e-9)
    # a falling current (g > 0) with V_REF above the node gives more than i t / c at first
    assert model.charged(16e-6, 1e-6, 1.4e-12, 9.8e-9) < (16e-6 + 1e-6 * 0.17) * 9.8e-9 / 1.4e-12


@pytest.mark.parametrize("v1", [float("nan"), -0.01, 1.5])
def test_edge_charge_bad_level_fails(v1):
    with pytest.raises(model.tdcrun.RunError):
        model.edge_charge(edge_parameters(), v1, 10.0, 0.5)
