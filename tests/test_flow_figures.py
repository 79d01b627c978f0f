import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "figures.sh"


def figures(timing, report, route_log):
    result = subprocess.run(["bash", str(SCRIPT), str(CASES / timing), str(CASES / report), str(CASES / route_log)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        return None, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return values, result.stderr


# known answers

def test_met_design():
    values, _ = figures("timing_met.log", "drc_empty.rpt", "route_zero.log")
    assert values == {"violations": "0", "setup_slack_ns": "5.492909", "hold_slack_ns": "0.123766", "derate_pct": "5"}


def test_worst_slack_either_corner_and_sign():
    # setup's worst is the fast corner's small negative slack, hold's the slow corner's
    values, _ = figures("timing_negative.log", "drc_empty.rpt", "route_zero.log")
    assert values["setup_slack_ns"] == "-0.000021"
    assert values["hold_slack_ns"] == "-1.500000"


def test_violations_add_route_and_antennas():
    values, _ = figures("timing_met.log", "drc_two.rpt", "route_two.log")
    assert values["violations"] == "2"
    values, _ = figures("timing_negative.log", "drc_two.rpt", "route_two.log")
    assert values["violations"] == "5"


# inputs that must fail

def test_report_and_log_disagree():
    assert figures("timing_met.log", "drc_two.rpt", "route_zero.log")[0] is None
    assert figures("timing_met.log", "drc_empty.rpt", "route_two.log")[0] is None


def test_slack_missing_at_one_corner():
    values, error = figures("timing_one_corner.log", "drc_empty.rpt", "route_zero.log")
    assert values is None and "two corners" in error


def test_garbled_slack():
    assert figures("timing_garbled.log", "drc_empty.rpt", "route_zero.log")[0] is None


def test_no_antenna_count():
    assert figures("timing_no_antennas.log", "drc_empty.rpt", "route_zero.log")[0] is None


def test_no_violation_count_in_log():
    assert figures("timing_met.log", "drc_empty.rpt", "route_garbled.log")[0] is None


def test_missing_file():
    assert figures("timing_met.log", "drc_empty.rpt", "no_such.log")[0] is None
