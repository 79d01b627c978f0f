import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("runtimes", ROOT / "tools" / "runtimes.py")
runtimes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runtimes)


def test_deck_cpu_after_progress_text():
    log = "factor = 64\n Reference value :  2.4e-06# cpu of this run: 90.5 s\n"
    assert runtimes.deck_cpu(log) == 90.5


def test_deck_cpu_is_not_elapsed_time():
    log = "Total elapsed time (seconds) = 300.0 \n# cpu of this run: 91.0 s\n"
    assert runtimes.deck_cpu(log) == 91.0


def test_command_times_longest_either_order():
    first = "# cpu a: 10 s, wall 40 s\n# cpu b: 30 s, wall 20 s\n"
    second = "# cpu b: 30 s, wall 20 s\n# cpu a: 10 s, wall 40 s\n"
    assert runtimes.command_times(first) == (40.0, 40.0)
    assert runtimes.command_times(second) == (40.0, 40.0)


def _stamp(tree):
    # wall times come from file times, which a checkout does not keep
    for log in tree.rglob("*.log"):
        command = log.with_name(log.name + ".cmd")
        os.utime(command, (1000.0, 1000.0))
        os.utime(log, (1000.0 + 10 * len(log.read_text()), 1000.0 + 10 * len(log.read_text())))


def test_collect_tree():
    _stamp(CASES / "runtimes_tree")
    table = runtimes.collect(CASES / "runtimes_tree")
    cpu, wall, runs = table[("stretch", "tt")]
    assert runs == 2
    assert cpu == pytest.approx(242.0)
    longest = max(len((CASES / "runtimes_tree/spec/stretch" / run / "run.log").read_text()) for run in ("tt", "tt_sample_1"))
    assert wall == pytest.approx(10 * longest)
    cpu, _, runs = table[("function", "tt")]
    assert (cpu, runs) == (345.0, 1)


@pytest.mark.parametrize("log", ["", "factor = 1\n", "Total elapsed time (seconds) = 9\n",
                                 "# cpu of this run: 1 s\n# cpu of this run: 2 s\n"])
def test_deck_cpu_missing_or_twice(log):
    with pytest.raises(runtimes.TimeError):
        runtimes.deck_cpu(log)


def test_command_times_missing():
    with pytest.raises(runtimes.TimeError):
        runtimes.command_times("error_lsb = 0.5\n")


def test_collect_garbled_and_absent():
    with pytest.raises(runtimes.TimeError, match="no cpu line"):
        runtimes.collect(CASES / "runtimes_bad")
    with pytest.raises(runtimes.TimeError, match="no such folder"):
        runtimes.collect(CASES / "runtimes_absent")


def test_collect_names_a_stopped_run():
    untimed = []
    table = runtimes.collect(CASES / "runtimes_tree", untimed)
    assert untimed == ["stretch ss_cold_sample_2"]
    assert table[("stretch", "ss_cold")][:3] == [0.0, table[("stretch", "ss_cold")][1], 1]
