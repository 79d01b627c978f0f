#!/usr/bin/python3
"""CPU and wall time of every bench run under signoff output folders."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

DECK_CPU = re.compile(r"# cpu of this run: ([0-9.]+) s$", re.MULTILINE)
COMMAND_RUN = re.compile(r"^# cpu (\S+): ([0-9.]+) s, wall ([0-9.]+) s$", re.MULTILINE)


class TimeError(ValueError):
    pass


def deck_cpu(log):
    """CPU seconds of one deck run, from the line that tools/run_cpu.sh prints at its end."""
    found = DECK_CPU.findall(log)
    if len(found) != 1:
        raise TimeError(f"{len(found)} '# cpu of this run' lines, not one")
    return float(found[0])


def command_times(log):
    """(cpu, longest single run) seconds of a command bench from its '# cpu' lines."""
    runs = [(float(cpu), float(wall)) for _, cpu, wall in COMMAND_RUN.findall(log)]
    if not runs:
        raise TimeError("no '# cpu' lines")
    return sum(cpu for cpu, _ in runs), max(wall for _, wall in runs)


def _wall(log):
    return log.stat().st_mtime - log.with_name(log.name + ".cmd").stat().st_mtime


def collect(folder, untimed=None):
    """{(bench, corner): [cpu, wall, runs]} for every run folder under folder/spec.

    A deck run that stopped before its cpu line is named in untimed and adds no cpu. A command
    that runs no ngspice (the logic testbench) is one process, so its wall time stands for its cpu.
    """
    untimed = [] if untimed is None else untimed
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{spec}: no such folder")
    table = defaultdict(lambda: [0.0, 0.0, 0])
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench, where = run.parent.name, run.name
        corner = where.split("_sample_")[0]
        if (run / "command.log").is_file():
            text = (run / "command.log").read_text(errors="replace")
            wall = _wall(run / "command.log")
            cpu = command_times(text)[0] if COMMAND_RUN.search(text) else wall
        elif (run / "run.log").is_file():
            text = (run / "run.log").read_text(errors="replace")
            wall = _wall(run / "run.log")
            if DECK_CPU.search(text):
                try:
                    cpu = deck_cpu(text)
                except TimeError as error:
                    raise TimeError(f"{run}: {error}") from None
            elif "stopped at" in text or "imestep too small" in text:
                cpu = 0.0
                untimed.append(f"{bench} {where}")
            else:
                raise TimeError(f"{run}: no cpu line in run.log")
        else:
            raise TimeError(f"{run}: no run.log or command.log")
        entry = table[(bench, corner)]
        entry[0] += cpu
        entry[1] = max(entry[1], wall)
        entry[2] += 1
    if not table:
        raise TimeError(f"{spec}: no bench runs")
    return dict(table)


def main(folders):
    total = 0.0
    untimed = []
    print(f"{'configuration':<14} {'bench':<12} {'corner':<8} {'runs':>4} {'cpu min':>8} {'longest wall min':>17}")
    for folder in folders:
        table = collect(folder, untimed)
        for (bench, corner), (cpu, wall, runs) in sorted(table.items()):
            print(f"{Path(folder).name:<14} {bench:<12} {corner:<8} {runs:>4} {cpu / 60:>8.1f} {wall / 60:>17.1f}")
        total += sum(entry[0] for entry in table.values())
    cores = os.cpu_count() or 1
    print(f"total cpu {total / 60:.1f} min, {total / 60 / cores:.1f} min on this machine's {cores} cores")
    for run in untimed:
        print(f"stopped before its cpu line, not counted: {run}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["build/signoff/channel", "build/signoff/tdc"])
    except (TimeError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        sys.exit(1)
