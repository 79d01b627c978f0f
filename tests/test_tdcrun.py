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
    names = tdcrun.recorded()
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


def test_recorded_vectors(tmp_path):
    names = tdcrun.recorded()
    assert names[:3] == ["o_valid", "o_busy", "o_overflow"]
    assert names.index("o_c0") == names.index("o_c11") + 11
    assert "xcore.xstart.c2" in names
    deck = tmp_path / "bench.sp"
    deck.write_text("* no record\n.tran 5n 1u\n")
    with pytest.raises(tdcrun.RunError):
        tdcrun.recorded(deck)
    deck.write_text("wrdata record.txt v(o_valid) v(o_busy)\n+ v(ibias)\n")
    with pytest.raises(tdcrun.RunError):
        tdcrun.recorded(deck)


def test_whole_deck_generates_stimulus_only(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SIGNOFF_VDD", "1.08"), ("SIGNOFF_TEMP", "-40"), ("PDK_ROOT", tmp_path)):
        monkeypatch.setenv(name, str(value))
    deck = tdcrun.whole_deck(tdcrun.Conditions(), (5, 40), {"pd": [(0.0, 1), (50e-9, 0)]}, 2.5e-6, "title")
    assert ".param tstop=2.5e-06" in deck
    assert "vts0 ts0 high 0" in deck and "vts1 ts1 low 0" in deck and "vtp3 tp3 high 0" in deck
    assert "vpd pdsrc 0 pwl(0 {vddd} 5e-08 {vddd} 5.01e-08 0)" in deck
    assert ".param vdd=1.08 vddd=1.08" in deck and ".temp -40" in deck
    assert deck.rstrip().endswith(f'.include "{tdcrun.WHOLE_BENCH}"')
    assert ".tran" not in deck and ".control" not in deck


def test_calibration_counts(tmp_path):
    record = tdcrun.Record(record_file(tmp_path, [(300e-9, 1, 0, 66, 65), (400e-9, 0, 0, 0, 0), (500e-9, 1, 0, 130, 129)]))
    assert tdcrun.calibration_counts(record, "two") == {"start": (66, 130), "stop": (65, 129)}
    assert tdcrun.calibration_counts(record, "later", after=250e-9)["stop"] == (65, 129)
    with pytest.raises(tdcrun.RunError, match="expected two"):
        tdcrun.calibration_counts(record, "after", after=350e-9)


@pytest.mark.parametrize("words, message", [
    ([(300e-9, 1, 0, 66, 65)], "expected two"),
    ([(300e-9, 1, 2, 66, 65), (400e-9, 0, 0, 0, 0), (500e-9, 1, 0, 130, 129)], "expected two"),
    ([(300e-9, 1, 0, 130, 129), (400e-9, 0, 0, 0, 0), (500e-9, 1, 0, 66, 65)], "counted 130 at one period and 66 at two"),
])
def test_calibration_counts_bad(tmp_path, words, message):
    with pytest.raises(tdcrun.RunError, match=message):
        tdcrun.calibration_counts(tdcrun.Record(record_file(tmp_path, words)), "bad")


def test_conversions_take_every_result(tmp_path):
    record = tdcrun.Record(record_file(tmp_path, [(300e-9, 1, 3, 115, 86), (400e-9, 0, 0, 0, 0), (500e-9, 1, 0, 40, 12)]))
    found = tdcrun.conversions(record, "two", 2)
    assert [result[1:] for result in found] == [(3, 115, 86), (0, 40, 12)]
    assert found[0][0] == pytest.approx(300e-9) and found[1][0] == pytest.approx(500e-9)
    with pytest.raises(tdcrun.RunError, match="not 1"):
        tdcrun.conversions(record, "one", 1)
    with pytest.raises(tdcrun.RunError):
        tdcrun.conversions(tdcrun.Record(record_file(tmp_path, [])), "none", 1)


@pytest.mark.parametrize("offset, expected", [(0.1e-9, 19.9e-9), (7.3e-9, 12.7e-9), (9.9e-9, 10.1e-9)])
def test_residue_ends_on_the_second_edge(offset, expected):
    assert tdcrun.residue(tdcrun.edge(40) + offset) == pytest.approx(expected, abs=1e-15)
    assert tdcrun.residue(tdcrun.edge(3)) == pytest.approx(2 * tdcrun.PERIOD, abs=1e-15)


def test_run_ends_grow_with_k():
    # the two-period calibration at K = 64 ends near 2.28 us, and a 19.9 ns stop residue 1.33 us after its event
    assert 2.28e-6 < tdcrun.calibration_end(66) < 2.4e-6
    assert tdcrun.calibration_end(70) > tdcrun.calibration_end(66)
    stop = tdcrun.edge(40) + 0.1e-9
    assert 1.33e-6 < tdcrun.conversion_end(stop - 2e-9, stop, 66) - stop < 1.45e-6
    assert tdcrun.conversion_end(stop - 2e-9, stop, 66) - tdcrun.conversion_end(stop + 5e-9, stop + 7e-9, 66) > 0.3e-6
    # a start residue near two periods ends after a short stop residue 37 ns later
    start = tdcrun.edge(40) + 0.1e-9
    assert tdcrun.conversion_end(start, start + 37.3e-9, 66) == pytest.approx(start + 19.9e-9 * 66 + 100e-9)
    assert tdcrun.conversion_end(start + 37.3e-9, start, 66) == tdcrun.conversion_end(start, start + 37.3e-9, 66)


def test_trim_deck_body(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"), ("SIGNOFF_NETLIST", tmp_path / "n"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("PDK_ROOT", tmp_path)):
        monkeypatch.setenv(name, str(value))
    decks = []

    def fake(deck, name, folder):
        decks.append(deck)
        table = np.column_stack([np.arange(64), 1e-6 * (208 + np.arange(64))])
        np.savetxt(Path(folder) / "trim_i2.txt", table)
    monkeypatch.setattr(tdcrun, "simulate", fake)
    codes, i2 = tdcrun.trim_currents(tdcrun.Conditions())
    assert list(codes) == list(range(64)) and i2[28] == pytest.approx(236e-6)
    assert decks[0].startswith("trim: ") and "$ROOT" not in decks[0]
    assert f'{tdcrun.ROOT}/circuits/tdc_ramp_source.spice' in decks[0]
    assert not decks[0].rstrip().endswith(".end")


def test_record_garbled(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(tdcrun.RunError):
        tdcrun.Record(path)
    with pytest.raises(OSError):
        tdcrun.Record(tmp_path / "absent.txt")


def test_run_bench_exits_on_failure(capsys):
    def failing():
        raise tdcrun.RunError("transient stopped")

    with pytest.raises(SystemExit) as stop:
        tdcrun.run_bench("demo", failing)
    assert stop.value.code == 1
    assert "demo: transient stopped" in capsys.readouterr().err

    def garbled():
        raise ValueError("could not convert")

    with pytest.raises(SystemExit):
        tdcrun.run_bench("demo", garbled)
    assert tdcrun.run_bench("demo", lambda: None) is None
