import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ["low_ratio", "high_ratio", "max_step_pct", "reversals"]


def run_post(case):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if case is not None:
        env["SIGNOFF_DIR"] = str(CASES / case)
    return subprocess.run(
        [sys.executable, "benches/trim_post.py"],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def figures(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 4
    pairs = [line.split(" = ") for line in lines]
    assert [name for name, _ in pairs] == NAMES
    return {name: float(value) for name, value in pairs}


def test_ideal_law():
    result = run_post("meas_trim_ideal")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = figures(result.stdout)
    assert values["low_ratio"] == pytest.approx(238 / 273, rel=1e-8)
    assert values["high_ratio"] == pytest.approx(238 / 210, rel=1e-8)
    assert values["max_step_pct"] == pytest.approx(100 / 210, rel=1e-8)
    assert result.stdout.splitlines()[3] == "reversals = 0"


def test_reversal_and_large_step():
    result = run_post("meas_trim_faulty")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["max_step_pct"] == pytest.approx(100 * 3 / 259, rel=1e-8)
    assert values["low_ratio"] == pytest.approx(238 / 275, rel=1e-8)
    assert result.stdout.splitlines()[3] == "reversals = 1"


@pytest.mark.parametrize("case, message", [
    (None, "SIGNOFF_DIR"),
    ("meas_trim_absent", "no such file"),
    ("meas_trim_empty", "no data rows"),
    ("meas_trim_short", "once each"),
    ("meas_trim_repeat", "once each"),
    ("meas_trim_garbled", "non-numeric"),
])
def test_bad_input_fails(case, message):
    result = run_post(case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
