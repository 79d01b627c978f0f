import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("tdcrun", ROOT / "tools" / "tdcrun.py")
tdcrun = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdcrun)


# logs

def test_small_time_reversal_passes():
    log = "Error: time reversal (1.02686e-07->1.026772957e-07) in Icarus Shim VPI!\nNo. of Data Rows : 100\n"
    assert tdcrun.log_failures(log) == []


def test_large_time_reversal_fails():
    line = "Error: time reversal (1.02686e-07->1.02586e-07) in Icarus Shim VPI!"
    assert tdcrun.log_failures(line + "\n") == [line]


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.22371e-06, timestep = 1.25e-20: trouble with node \"ibias\"",
    "Error: measure  cross_two_periods  when(WHEN) : out of interval",
    "Error: Cannot read environmental variable ROOT",
])
def test_errors_fail(line):
    assert tdcrun.log_failures("ok\n" + line + "\n") == [line.strip()]


def test_redefinition_warning_passes():
    assert tdcrun.log_failures("Warning: redefinition of .subckt sg13g2_inv_1, ignored\n") == []


# stimulus

def test_pwl_initial_level_and_steps():
    text = tdcrun.pwl([(0.0, 1), (50e-9, 0), (60e-9, 1)])
    assert text == "pwl(0 {vddd} 5e-08 {vddd} 5.01e-08 0 6e-08 0 6.01e-08 {vddd})"
    assert tdcrun.pwl([]) == "pwl(0 0)"


def test_bits_order_and_range():
    assert tdcrun.bits(28) == [0, 0, 1, 1, 1, 0]
    assert tdcrun.bits(1) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(tdcrun.RunError):
        tdcrun.bits(64)


# records

def record_file(tmp_path, words):
    """A 5 ns record whose result word changes at the given (time, valid, coarse, fine_start, fine_stop)."""
    names = [f"o_{name}" for name in tdcrun._OUTPUTS] + tdcrun._ANALOG
    time = np.arange(0, 600e-9, 5e-9)
    columns = {name: np.zeros_like(time) for name in names}
    for at, valid, coarse, fine_start, fine_stop in words:
        later = time >= at
        columns["o_valid"][later] = valid
        for bit in range(12):
            columns[f"o_c{bit}"][later] = (coarse >> bit) & 1
        for bit in range(8):
            columns[f"o_fs{bit}"][later] = (fine_start >> bit) & 1
            columns[f"o_fp{bit}"][later] = (fine_stop >> bit) & 1
    table = np.column_stack([value for name in names for value in (time, columns[name])])
    path = tmp_path / "record.txt"
    np.savetxt(path, table)
    return path


def test_record_results(tmp_path):
    path = record_file(tmp_path, [(100e-9, 1, 3, 115, 86), (200e-9, 0, 0, 0, 0), (300e-9, 1, 4096 - 2, 20, 140)])
    results = tdcrun.Record(path).results()
    assert [result[2:] for result in results] == [(3, 115, 86), (-2, 20, 140)]
    assert results[0][0] == pytest.approx(100e-9)
    assert results[1][0] == pytest.approx(300e-9)


def test_record_garbled(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(tdcrun.RunError):
        tdcrun.Record(path)
    with pytest.raises(OSError):
        tdcrun.Record(tmp_path / "absent.txt")
