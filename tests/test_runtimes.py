import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("runtimes", ROOT / "tools" / "runtimes.py")
runtimes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runtimes)


def test_deck_times():
    log = "Total analysis time (seconds) = 90.5\nTotal elapsed time (seconds) = 91.0 \n"
    assert runtimes.deck_times(log) == (91.0, 91.0)


def test_command_times_longest_either_order():
    first = "# cpu a: 10 s, wall 40 s\n# cpu b: 30 s, wall 20 s\n"
    second = "# cpu b: 30 s, wall 20 s\n# cpu a: 10 s, wall 40 s\n"
    assert runtimes.command_times(first) == (40.0, 40.0)
    assert runtimes.command_times(second) == (40.0, 40.0)


def test_collect_tree():
    table = runtimes.collect(CASES / "runtimes_tree")
    cpu, wall, runs = table[("stretch", "tt")]
    assert runs == 2
    assert cpu == pytest.approx(242.0)
    assert wall == pytest.approx(151.0)
    cpu, _, runs = table[("function", "tt")]
    assert (cpu, runs) == (345.0, 1)


@pytest.mark.parametrize("log", ["", "factor = 1\n", "Total analysis time (seconds) = 9\n"])
def test_deck_times_missing(log):
    with pytest.raises(runtimes.TimeError):
        runtimes.deck_times(log)


def test_command_times_missing():
    with pytest.raises(runtimes.TimeError):
        runtimes.command_times("error_lsb = 0.5\n")


def test_collect_garbled_and_absent():
    with pytest.raises(runtimes.TimeError, match="timing"):
        runtimes.collect(CASES / "runtimes_bad")
    with pytest.raises(runtimes.TimeError, match="no such folder"):
        runtimes.collect(CASES / "runtimes_absent")


def test_collect_names_a_stopped_run():
    stopped = []
    table = runtimes.collect(CASES / "runtimes_tree", stopped)
    assert stopped == ["stretch ss_cold_sample_2"]
    assert table[("stretch", "ss_cold")][2] == 1
