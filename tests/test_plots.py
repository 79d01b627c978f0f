import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
RUN = CASES / "run"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
PlotError = plots.PlotError


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


# trim tables

def test_trim_ideal_law():
    # i2 = u (208 + code), so K over K at code 28 is 236 / (208 + code)
    ratio, step, figures = plots.read_trim(plots.trim_path(RUN, "tt"))
    assert ratio[28] == pytest.approx(1.0, abs=1e-12)
    assert ratio[0] == pytest.approx(236 / 208, rel=1e-9)
    assert ratio[63] == pytest.approx(236 / 271, rel=1e-9)
    assert step[0] == pytest.approx(100 / 208, rel=1e-6)
    assert step[-1] == pytest.approx(100 / 270, rel=1e-6)
    assert step.max() == pytest.approx(figures["max_step_pct"], rel=1e-12)


def test_trim_corner_missing(tmp_path):
    run = copy_run(tmp_path)
    plots.trim_path(run, "ss_cold").unlink()
    with pytest.raises(PlotError, match="no such file"):
        plots.trim_series(run)


def test_trim_garbled():
    with pytest.raises(PlotError, match="non-numeric"):
        plots.read_trim(CASES / "trim_garbled.txt")


# drift logs

def test_drift_known_points():
    result = plots.read_drift(plots.drift_path(RUN, "tt"))
    assert result["code"] == 44
    assert result["k_nominal"] == 64.0
    assert result["drift"] == {(1.2, 27.0): 0.0, (1.08, -40.0): -0.1, (1.08, 85.0): 0.2,
                               (1.32, -40.0): 0.05, (1.32, 85.0): -0.05}


@pytest.mark.parametrize("name, message", [
    ("drift_garbled.log", "neither a figure nor a comment"),
    ("drift_no_point.log", "no stretch factor"),
    ("drift_wrong_sign.log", "from the stretch factors"),
    ("drift_absent.log", "no such file"),
])
def test_drift_bad_log(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_drift(CASES / name)


# conversion logs

def test_conversion_known_runs():
    runs = plots.read_conversion(plots.conversion_path(RUN, "tt"))
    assert [each.name for each in runs] == ["wake", "interval_b", "short", "long"]
    assert [each.interval_ns for each in runs] == [37.3, 37.3, 4.1, 1000.3]
    assert [each.error_lsb for each in runs] == [-0.6, 0.2, -0.3, -0.9]
    assert [each.row for each in runs] == ["interval", "interval", "function", "function"]
    assert [each.wake for each in runs] == [True, False, False, False]
    assert max(each.valid_ns for each in runs) == 1330.0


@pytest.mark.parametrize("name, message", [
    ("conversion_garbled.log", "garbled conversion line"),
    ("conversion_no_run.log", "no conversion line for short"),
    ("conversion_wrong_sign.log", "interval_error_lsb"),
    ("conversion_failed.log", "neither a figure nor a comment"),
    ("conversion_absent.log", "no such file"),
])
def test_conversion_bad_log(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_conversion(CASES / name)


# netlist of each row

def test_netlist_from_values():
    assert plots.netlist(RUN, "channel", "drift_extracted", "ff_hot") == "extracted"
    assert plots.netlist(RUN, "tdc", "interval", "ss_cold") == "schematic"


def test_netlist_neither_schematic_nor_layout():
    with pytest.raises(PlotError, match="neither"):
        plots.netlist(RUN, "tdc", "logic_failures", "tt")


def test_netlist_row_missing(tmp_path):
    run = copy_run(tmp_path)
    values = run / "signoff" / "tdc" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "ff_hot" not in line) + "\n")
    with pytest.raises(PlotError, match="netlists none"):
        plots.trim_series(run)


# figures

def test_figures_name_their_run(tmp_path):
    figures = [
        (plots.plot_trim(plots.trim_series(RUN), RUN, tmp_path / "trim.png"), "schematic"),
        (plots.plot_drift(plots.drift_series(RUN), RUN, tmp_path / "drift.png"), "extracted"),
        (plots.plot_intervals(plots.conversion_series(RUN), RUN, tmp_path / "interval.png"), "schematic"),
    ]
    for path, netlist in figures:
        assert path.stat().st_size < 60_000
        with Image.open(path) as image:
            assert image.text["Source"] == str(RUN.resolve())
            assert image.text["Title"].endswith(f"{netlist}, tt, ss_cold and ff_hot")


def test_text_chunk_keeps_image(tmp_path):
    path = tmp_path / "layout.png"
    shutil.copy(ROOT / "doc" / "tdc_channel_layout.png", path)
    with Image.open(path) as image:
        before = np.asarray(image.convert("L"))
    plots.add_text(path, "Source", "/some/run/layout/tdc_channel.gds")
    with Image.open(path) as image:
        assert image.text["Source"] == "/some/run/layout/tdc_channel.gds"
        assert np.array_equal(np.asarray(image.convert("L")), before)


def test_script_fails_on_a_folder_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such folder" in result.stderr
    assert result.stdout == ""
