import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
PICTURE = ROOT / "doc" / "tdc_channel_layout.png"
MARK = (0xd4, 0x00, 0x7a)
METAL1 = (0x39, 0xbf, 0xff)


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def run(arguments, cwd=ROOT):
    return subprocess.run([klayout_python()] + arguments, cwd=cwd, capture_output=True, text=True)


def pixels_of(image, color):
    return np.all(image == np.array(color, dtype=np.uint8), axis=2)


# c1 units from the layout script

def test_c1_takes_the_array_centre():
    result = run(["-c", "import sys, json; sys.path.insert(0, 'doc'); import plot_layout; "
                        "print(json.dumps(plot_layout.c1_units()))"])
    assert result.returncode == 0, result.stderr
    units = np.array(sorted(json.loads(result.stdout.splitlines()[-1])))
    assert units == pytest.approx(np.array([[49.2, 49.2], [49.2, 65.4], [65.4, 49.2], [65.4, 65.4]]), abs=1e-9)


# inputs that must stop the script before it writes

def test_missing_gds_fails(tmp_path):
    before = PICTURE.read_bytes()
    result = run(["doc/plot_layout.py", str(tmp_path / "absent.gds")])
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert PICTURE.read_bytes() == before


def test_gds_without_the_array_fails(tmp_path):
    gds = tmp_path / "bare.gds"
    made = run(["-c", f"import klayout.db as db; layout = db.Layout(); layout.create_cell('tdc_channel'); "
                      f"layout.write({str(gds)!r})"])
    assert made.returncode == 0, made.stderr
    before = PICTURE.read_bytes()
    result = run(["doc/plot_layout.py", str(gds)])
    assert result.returncode == 1
    assert "no cmim unit at" in result.stderr
    assert PICTURE.read_bytes() == before


# picture of a fresh drawing, made in a copy so that doc/ and build/ are left alone

def test_picture_of_a_fresh_drawing(tmp_path):
    for part in ("layout/tdc_channel.py", "doc/plot_layout.py"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    for script in ("layout/tdc_channel.py", "doc/plot_layout.py"):
        result = run([script], cwd=tmp_path)
        assert result.returncode == 0, result.stdout + result.stderr

    path = tmp_path / "doc" / "tdc_channel_layout.png"
    assert path.stat().st_size < 150_000
    with Image.open(path) as picture:
        image = np.asarray(picture.convert("RGB"))
    assert image.shape == (1040, 900, 3)
    assert (image[0, 0] == 255).all()
    assert pixels_of(image, METAL1).sum() > 1000

    # the mark sits in the lower left part, on the array
    rows, columns = np.nonzero(pixels_of(image, MARK))
    assert len(rows) > 1000
    assert columns.max() < image.shape[1] / 2
    assert rows.min() > image.shape[0] / 2
