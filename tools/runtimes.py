#!/usr/bin/python3
"""CPU and wall time of every bench run under a signoff output folder."""

import re
import sys
from collections import defaultdict
from pathlib import Path

DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
DECK_WALL = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
COMMAND_RUN = re.compile(r"^# cpu (\S+): ([0-9.]+) s, wall ([0-9.]+) s$", re.MULTILINE)


class TimeError(ValueError):
    pass


def deck_times(log):
    """(cpu, wall) seconds of one deck run from its ngspice log.

    ngspice restarts its analysis clock at every reset, so a deck's CPU is taken as its
    elapsed time, an upper bound for one thread.
    """
    if not DECK_CPU.search(log):
        raise TimeError("no ngspice timing lines")
    wall = [float(value) for value in DECK_WALL.findall(log)]
    if not wall:
        raise TimeError("no ngspice timing lines")
    return wall[-1], wall[-1]


def command_times(log):
    """(cpu, longest single run) seconds of a command bench from its '# cpu' lines."""
    runs = [(float(cpu), float(wall)) for _, cpu, wall in COMMAND_RUN.findall(log)]
    if not runs:
        raise TimeError("no '# cpu' lines")
    return sum(cpu for cpu, _ in runs), max(wall for _, wall in runs)


def collect(folder, stopped=None):
    """{(bench, corner): [cpu, wall, runs]} for every run folder under folder/spec.

    Deck runs whose log has no timing (stopped early, or no rusage) are timed from their files and named in stopped.
    """
    stopped = [] if stopped is None else stopped
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{spec}: no such folder")
    table = defaultdict(lambda: [0.0, 0.0, 0])
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench, where = run.parent.name, run.name
        corner = where.split("_sample_")[0]
        if (run / "command.log").is_file():
            text = (run / "command.log").read_text(errors="replace")
            wall = (run / "command.log").stat().st_mtime - (run / "command.log.cmd").stat().st_mtime
            # a command that runs no ngspice (the logic testbench) is one process
            cpu = command_times(text)[0] if COMMAND_RUN.search(text) else wall
        elif (run / "run.log").is_file():
            text = (run / "run.log").read_text(errors="replace")
            if "Total analysis time" not in text:
                # a run that stopped early, or a deck without rusage, prints no timing; its files give the wall time
                wall = (run / "run.log").stat().st_mtime - (run / "run.log.cmd").stat().st_mtime
                cpu = wall
                stopped.append(f"{bench} {where}")
            else:
                try:
                    cpu, wall = deck_times(text)
                except TimeError as error:
                    raise TimeError(f"{run}: {error}") from None
        else:
            raise TimeError(f"{run}: no run.log or command.log")
        entry = table[(bench, corner)]
        entry[0] += cpu
        entry[1] = max(entry[1], wall)
        entry[2] += 1
    if not table:
        raise TimeError(f"{spec}: no bench runs")
    return dict(table)


def main(folder):
    stopped = []
    table = collect(folder, stopped)
    print(f"{'bench':<12} {'corner':<8} {'runs':>4} {'cpu min':>8} {'longest wall min':>17}")
    for (bench, corner), (cpu, wall, runs) in sorted(table.items()):
        print(f"{bench:<12} {corner:<8} {runs:>4} {cpu / 60:>8.1f} {wall / 60:>17.1f}")
    print(f"total cpu {sum(entry[0] for entry in table.values()) / 60:.1f} min")
    for run in stopped:
        print(f"no timing in its log, timed from its files: {run}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tdc")
    except (TimeError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        sys.exit(1)
