import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "wide_space.py"
METAL5 = (67, 0)
METAL3 = (30, 0)
TOPMETAL1 = (126, 0)
LINE = re.compile(r"^(M\d\.f) Metal\d: (\d+) spaces .*?(?: at (.*))?$")


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    return python


def write_gds(path, boxes, topcell="tdc_channel"):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um"""
    script = ("import json, sys, klayout.db as db\n"
              "layout = db.Layout(); layout.dbu = 0.001; top = layout.create_cell(sys.argv[2])\n"
              "for l, d, x1, y1, x2, y2 in json.loads(sys.argv[3]):\n"
              "    top.shapes(layout.layer(l, d)).insert(db.DBox(x1, y1, x2, y2))\n"
              "layout.write(sys.argv[1])\n")
    made = subprocess.run([klayout_python(), "-c", script, str(path), topcell, json.dumps(boxes)],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return path


def check(gds, *arguments):
    return subprocess.run([klayout_python(), str(CHECK), str(gds), *arguments], capture_output=True, text=True)


def counts(result):
    found = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = (int(match.group(2)), match.group(3))
    assert sorted(found) == ["M1.f", "M2.f", "M3.f", "M4.f", "M5.f"], result.stdout
    return found


def plates(gap, layer=METAL5, side=15.9, bridge=None):
    """two square plates side by side, gap apart, and a bridge across the gap from y = bridge[0] to bridge[1]"""
    boxes = [(*layer, 0.0, 0.0, side, side), (*layer, side + gap, 0.0, 2 * side + gap, side)]
    if bridge:
        boxes.append((*layer, side - 0.1, bridge[0], side + gap + 0.1, bridge[1]))
    return boxes


def run_boxes(tmp_path, boxes):
    result = check(write_gds(tmp_path / "case.gds", boxes))
    return result, counts(result)


# known answers

def test_two_plates_too_close_are_found_at_the_gap(tmp_path):
    result, found = run_boxes(tmp_path, plates(0.3))
    assert result.returncode == 1
    assert found["M5.f"] == (1, "(16.05, 7.95)")
    assert "FAIL, 1 in all" in result.stdout


def test_gap_inside_one_shape_counts(tmp_path):
    # the array's old bridge: the gap runs 10.3 um above it
    result, found = run_boxes(tmp_path, plates(0.3, bridge=(2.6, 5.6)))
    assert result.returncode == 1
    assert found["M5.f"][0] == 1
    assert found["M5.f"][1] == "(16.05, 10.75)"


def test_bridge_that_leaves_runs_under_10um_passes(tmp_path):
    # the array's bridge: runs of 2.6 and 9.8 um
    result, found = run_boxes(tmp_path, plates(0.3, bridge=(2.6, 6.1)))
    assert result.returncode == 0, result.stdout
    assert found["M5.f"] == (0, None)
    assert "pass, 0 in all" in result.stdout


def test_space_limit_is_0p6um(tmp_path):
    assert run_boxes(tmp_path, plates(0.6))[0].returncode == 0
    assert run_boxes(tmp_path, plates(0.59))[1]["M5.f"][0] == 1


def test_run_limit_is_10um(tmp_path):
    # plates of 15.9 um: a square of side 10.0 beside a wide plate runs 10.0 um, one of 10.2 runs 10.2
    for side, expected in ((10.0, 0), (10.2, 1)):
        boxes = [(*METAL5, 0.0, 0.0, 15.9, 15.9), (*METAL5, 16.2, 0.0, 16.2 + side, side)]
        assert run_boxes(tmp_path, boxes)[1]["M5.f"][0] == expected, side


def test_both_lines_narrower_than_10um_pass(tmp_path):
    assert run_boxes(tmp_path, plates(0.3, side=9.9) + [(*METAL5, 0.0, 9.9, 9.9, 20.0),
                                                        (*METAL5, 10.2, 9.9, 20.1, 20.0)])[1]["M5.f"][0] == 0
    assert run_boxes(tmp_path, plates(0.3, side=10.2))[1]["M5.f"][0] == 1


def test_narrow_line_beside_a_wide_one_counts(tmp_path):
    boxes = [(*METAL5, 0.0, 0.0, 15.9, 15.9), (*METAL5, 16.4, 0.0, 16.7, 12.0)]
    result, found = run_boxes(tmp_path, boxes)
    assert found["M5.f"] == (1, "(16.15, 6.0)")
    # swapped sides: the narrow line on the left
    boxes = [(*METAL5, 0.0, 0.0, 0.3, 12.0), (*METAL5, 0.8, 0.0, 16.7, 15.9)]
    assert run_boxes(tmp_path, boxes)[1]["M5.f"] == (1, "(0.55, 6.0)")


def test_gap_across_y_is_found_with_its_centre(tmp_path):
    boxes = [(*METAL5, 0.0, 0.0, 15.9, 15.9), (*METAL5, 0.0, 16.2, 15.9, 32.1)]
    assert run_boxes(tmp_path, boxes)[1]["M5.f"] == (1, "(7.95, 16.05)")


def test_each_metal_is_named_by_its_own_rule(tmp_path):
    result, found = run_boxes(tmp_path, plates(0.3, layer=METAL3))
    assert found["M3.f"][0] == 1 and found["M5.f"][0] == 0
    # TopMetal1 has rules of its own, outside this check
    assert run_boxes(tmp_path, plates(0.3, layer=TOPMETAL1))[0].returncode == 0


# inputs that must fail

def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert "pass" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file")
    result = check(gds)
    assert result.returncode == 1
    assert "not a readable layout" in result.stderr


def test_gds_without_its_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "other.gds", plates(0.6), topcell="other")
    result = check(gds)
    assert result.returncode == 1
    assert "no cell tdc_channel" in result.stderr
    assert check(gds, "other").returncode == 0
