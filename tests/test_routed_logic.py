import hashlib
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routed"

spec = importlib.util.spec_from_file_location("routed_logic", ROOT / "flow" / "routed_logic.py")
routed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(routed)
RoutedError = routed.RoutedError


def generated(results=CASES):
    return routed.generate(results, CASES / "cells.spice", CASES / "tdc_control.sv")


def copied(tmp_path, name, old, new):
    for case in ("6_final.v", "6_final.spef"):
        (tmp_path / case).write_text((CASES / case).read_text())
    path = tmp_path / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path


# netlist

def test_netlist_known_answer():
    netlist, _ = generated()
    lines = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    assert lines == [".subckt tdc_control_routed clk q.1 q.0 d VDD VSS",
                     "xclkbuf_0_clk clknet_0_clk clk VDD VSS sg13g2_buf_8",
                     "x_1_ count.0 d gate.enable clknet_0_clk VDD VSS sg13g2_dfrbpq_1",
                     "x_2_ q.1 count.0 VDD VSS sg13g2_inv_1",
                     "xoutput1 count.0 q.0 VDD VSS sg13g2_buf_1",
                     "x_3_ gate.enable VDD VSS sg13g2_tiehi",
                     ".include logic_wiring.sp",
                     ".ends"]


def test_netlist_names_its_rtl():
    netlist, _ = generated()
    digest = hashlib.sha256((CASES / "tdc_control.sv").read_bytes()).hexdigest()
    assert f"* rtl sha256 {digest}" in netlist.splitlines()


def test_spef_known_answer():
    totals = routed.read_spef(CASES / "6_final.spef")
    assert totals == pytest.approx({"clknet_0_clk": 4e-15, "count[0]": 2.5e-15, "gate.enable": 0.5e-15, "q[0]": 1.25e-15})


def test_wiring_known_answer():
    _, wiring = generated()
    lines = [line for line in wiring.splitlines() if line and not line.startswith("*")]
    assert lines == ["cw1 clknet_0_clk VSS 4f", "cw2 count.0 VSS 2.5f", "cw3 gate.enable VSS 0.5f", "cw4 q.0 VSS 1.25f"]
    assert "* 4 nets, 0.0083 pF in all" in wiring.splitlines()


def test_femtofarad_unit(tmp_path):
    results = copied(tmp_path, "6_final.spef", "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert routed.read_spef(results / "6_final.spef")["q[0]"] == pytest.approx(1.25e-18)


# garbled or missing

@pytest.mark.parametrize("name, old, new, message", [
    ("6_final.spef", "*D_NET *3 0.0025", "*D_NET *3 0.0035", "add up"),
    ("6_final.spef", "*C_UNIT 1 PF", "*C_UNIT 1 XF", "unit"),
    ("6_final.spef", "*C_UNIT 1 PF", "", "before"),
    ("6_final.spef", "1 *4:1 0.0005", "1 *4:1 half", "capacitor"),
    ("6_final.spef", "*6 q[1]", "*6 q[1] extra", "name map"),
    ("6_final.spef", "*D_NET *5", "*D_NET *9", "not in the netlist"),
    ("6_final.spef", "1 *5:1 0.00125\n*END", "1 *5:1 0.00125", "no \\*END"),
    ("6_final.v", " sg13g2_fill_1 FILLER_0_0 ();", " assign q[0] = d;", "assign"),
    ("6_final.v", ".D(d)", ".D(1'b0)", "not a net"),
    ("6_final.v", "sg13g2_inv_1 _2_", "sg13g2_inv_9 _2_", "no subcircuit"),
    ("6_final.v", ".Y(q[1])", ".Z(q[1])", "no pin Z"),
    ("6_final.v", " input d;\n", "", "no direction"),
    ("6_final.v", "endmodule", "", "no whole module"),
])
def test_garbled_input_fails(tmp_path, name, old, new, message):
    with pytest.raises(RoutedError, match=message):
        generated(copied(tmp_path, name, old, new))


@pytest.mark.parametrize("name", ["6_final.v", "6_final.spef"])
def test_missing_result_fails(tmp_path, name):
    results = copied(tmp_path, "6_final.v", "endmodule", "endmodule")
    (results / name).unlink()
    with pytest.raises(RoutedError, match="missing"):
        generated(results)


def test_empty_spef_fails(tmp_path):
    (tmp_path / "6_final.spef").write_text("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n")
    with pytest.raises(RoutedError, match="no nets"):
        routed.read_spef(tmp_path / "6_final.spef")
