"""Whole-circuit and block runs for the command benches: decks, ngspice, and their records."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
FIRST_EDGE = 2.5e-9
DEFAULT_CODE = 28
CHANNELS = ("start", "stop")

_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"unknown subckt|could not find|^\s*no such vector|cannot open")
# The Icarus shim reports a rejected SPICE step as a time reversal when the logic has already run
# past it, and applies that input a little late. A slip of a few ps is harmless at 10 ns a period.
_REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 50e-12


class RunError(RuntimeError):
    """An ngspice run that failed or gave no usable record."""


def run_bench(name, main):
    """Run a command bench; a failed run or measurement ends it with one line and a non-zero exit."""
    try:
        main()
    except (RunError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


class Conditions:
    """Where a run stands: the corner's header and netlist, with supply and temperature that may be set apart."""

    def __init__(self, vdd=None, temp=None):
        self.folder = Path(_need("SIGNOFF_DIR"))
        self.header = Path(_need("SIGNOFF_HEADER"))
        self.netlist = Path(_need("SIGNOFF_NETLIST"))
        self.vdd = float(_need("SIGNOFF_VDD")) if vdd is None else vdd
        self.temp = float(_need("SIGNOFF_TEMP")) if temp is None else temp

    def at(self, vdd, temp):
        other = Conditions.__new__(Conditions)
        other.__dict__ = dict(self.__dict__, vdd=vdd, temp=temp)
        return other

    def preamble(self, title):
        pdk = _need("PDK_ROOT")
        return "\n".join([
            title,
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
            f".param vdd={self.vdd:g} vddd={self.vdd:g}",
            f".temp {self.temp:g}",
        ])


def _need(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set; run this bench through signoff")
    return value


def bits(code, width=6):
    if not 0 <= code < 2 ** width:
        raise RunError(f"trim code {code} is outside 0 to {2 ** width - 1}")
    return [(code >> bit) & 1 for bit in range(width)]


def log_failures(log):
    """The lines of an ngspice log that void its run."""
    bad = []
    for line in log.split("\n"):
        reversal = _REVERSAL.match(line.strip())
        if reversal:
            if float(reversal.group(1)) - float(reversal.group(2)) > REVERSAL_LIMIT:
                bad.append(line.strip())
        elif _ERRORS.search(line) and "redefinition" not in line:
            bad.append(line.strip())
    return bad


def simulate(deck, name, folder):
    """Run one deck in its folder; any ngspice error, crash or cut transient raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    began = time.monotonic()
    with open(folder / f"{name}.log", "w") as log_file:
        # decks shared with signoff name the project's files through $ROOT
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, ROOT=str(ROOT)))
        # no wall-clock limit, so a busy machine cannot fail the run; signoff's bench limit catches a hang
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# cpu {name}: {cpu:.0f} s, wall {time.monotonic() - began:.0f} s", flush=True)
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = log_failures(log)
    if process.returncode != 0 or bad:
        raise RunError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(process.returncode)}); see {path.with_suffix('.log')}")
    if re.search(r"Transient op finished", log):
        raise RunError(f"{name}: the operating point converged only by ngspice's transient fallback")
    return log


def simulate_all(runs, workers=3):
    """Run several (deck, name, folder) at once, each ngspice on one thread; the first failure raises."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, deck, name, folder) for deck, name, folder in runs]
        return [future.result() for future in futures]


# trim currents by dc

TRIM_BENCH = ROOT / "benches" / "trim.sp"


def deck_body(path):
    """(title, body) of a project deck, its $ROOT filled in and its .end taken off, to follow a preamble."""
    title, body = Path(path).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT)).rstrip()
    if body.endswith(".end"):
        body = body[:-len(".end")]
    return title, body


def trim_currents(conditions):
    """I2 of a ramp source with its own bias over the 64 codes, as (codes, i2), from the trim deck."""
    title, body = deck_body(TRIM_BENCH)
    simulate(conditions.preamble(title) + "\n" + body, "trim_currents", conditions.folder)
    table = np.loadtxt(Path(conditions.folder) / "trim_i2.txt")
    if table.shape != (64, 2):
        raise RunError(f"trim_i2.txt holds {table.shape} values, not 64 codes")
    return table[:, 0].round().astype(int), table[:, 1]


# whole circuit

WHOLE_BENCH = ROOT / "benches" / "whole_tb.sp"
_OUTPUTS = (["valid", "busy", "overflow"] + [f"c{bit}" for bit in range(11, -1, -1)]
            + [f"fs{bit}" for bit in range(7, -1, -1)] + [f"fp{bit}" for bit in range(7, -1, -1)])


def recorded(bench=WHOLE_BENCH):
    """Names of the vectors that the whole-macro testbench writes to its record, in order."""
    text = re.sub(r"\n\+", " ", Path(bench).read_text())
    match = re.search(r"(?m)^wrdata\s+record\.txt\s+(.*)$", text)
    if not match:
        raise RunError(f"{bench} writes no record.txt")
    names = re.findall(r"v\(([^)]+)\)", match[1])
    missing = [f"o_{name}" for name in _OUTPUTS if f"o_{name}" not in names]
    if missing:
        raise RunError(f"{bench} does not record {', '.join(missing)}")
    return names


def pwl(points):
    """A pwl source text from (time, 0 or 1) steps with 100 ps edges; a step at time zero sets the initial level."""
    levels = ("0", "{vddd}")
    level = 0
    if points and points[0][0] <= 0:
        level = points[0][1]
        points = points[1:]
    words = [f"0 {levels[level]}"]
    for time_point, new in points:
        if new != level:
            words.append(f"{time_point:.9g} {levels[level]} {time_point + 100e-12:.9g} {levels[new]}")
            level = new
    return "pwl(" + " ".join(words) + ")"


def whole_deck(conditions, codes, stimulus, stop_time, title):
    """The whole-macro testbench of benches/whole_tb.sp with its trim levels, pin stimulus and stop time.

    stimulus maps start, stop, rst_n, pd, cal1 and cal0 to (time, 0 or 1) steps.
    """
    lines = [conditions.preamble(title), f".param tstop={stop_time:.9g}", "", "* trim levels"]
    for side, code in zip(("ts", "tp"), codes):
        lines += [f"v{side}{bit} {side}{bit} {'high' if level else 'low'} 0" for bit, level in enumerate(bits(code))]
    lines += ["", "* pin stimulus"]
    for pin in ("start", "stop", "rst_n", "pd", "cal1", "cal0"):
        lines.append(f"v{pin} {pin}src 0 {pwl(stimulus.get(pin, []))}")
    lines += ["", f'.include "{WHOLE_BENCH}"']
    return "\n".join(lines)


def run_whole_all(conditions, runs, workers=3):
    """Simulate several (deck, name) whole-macro runs at once; returns their records by name."""
    jobs = []
    for deck, name in runs:
        folder = Path(conditions.folder) / name
        prepare_logic(folder)
        jobs.append((deck, name, folder))
    simulate_all(jobs, workers)
    return {name: Record(Path(conditions.folder) / name / "record.txt") for _, name in runs}


def prepare_logic(folder):
    vvp = ROOT / "build" / "rtl" / "tdc_control.vvp"
    if not vvp.exists():
        raise RunError(f"{vvp} is missing; run make first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)


class Record:
    """The 5 ns record of a whole-circuit run."""

    def __init__(self, path):
        names = recorded()
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[1] != 2 * len(names) or len(table) < 100:
            raise RunError(f"{path} does not hold the {len(names)} recorded vectors")
        self.time = table[:, 0]
        self.vectors = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.vectors[name]

    def results(self):
        """(valid time, overflow, coarse, fine_start, fine_stop) at every rising edge of valid or overflow."""
        flag = np.maximum(self["o_valid"], self["o_overflow"]) > 0.5
        rises = np.flatnonzero(flag[1:] & ~flag[:-1]) + 1
        found = []
        for index in rises:
            at = min(index + 3, len(self.time) - 1)
            word = {name: int(self[f"o_{name}"][at] > 0.5) for name in _OUTPUTS}
            coarse = sum(word[f"c{bit}"] << bit for bit in range(12))
            coarse -= 4096 * word["c11"]
            fine_start = sum(word[f"fs{bit}"] << bit for bit in range(8))
            fine_stop = sum(word[f"fp{bit}"] << bit for bit in range(8))
            found.append((self.time[index], word["overflow"], coarse, fine_start, fine_stop))
        return found

    def ramp_starts(self, channel):
        ramp = self[f"xcore.x{channel}.ramp"]
        level = 0.5 * ramp.max()
        rises = np.flatnonzero((ramp[1:] > level) & (ramp[:-1] <= level)) + 1
        return [FIRST_EDGE + PERIOD * round((self.time[index] - FIRST_EDGE) / PERIOD) for index in rises]

    def ramp_duration(self, channel, start, meas):
        """C2 - C1 sampled once a period in the comparator's reset half, from an end edge to its zero crossing."""
        step = int(round(PERIOD / (self.time[1] - self.time[0])))
        phase = int(round((FIRST_EDGE + 0.75 * PERIOD) / (self.time[1] - self.time[0]))) % step
        picks = slice(phase, None, step)
        times = self.time[picks]
        diff = (self[f"xcore.x{channel}.c2"] - self[f"xcore.x{channel}.c1"])[picks]
        keep = times > start
        return meas.ramp_duration(times[keep], diff[keep], start)


# PD falls ahead of the logic's reset release, so the sources that power-down cuts have 140 ns
# to settle before the first calibration.
WAKE = 10e-9
RESET_RELEASE = 40e-9
CALIBRATION_BEGIN = 150e-9
CALIBRATION_TIME = 2.5e-6


def power_up(release=WAKE):
    """Power applied with PD high and the logic in reset, so the front ends start cleared; PD falls at release."""
    return {"pd": [(0.0, 1), (release, 0)], "rst_n": [(RESET_RELEASE, 1)]}


def calibration_stimulus(begin=CALIBRATION_BEGIN):
    """Power-up, then a one-period and a two-period calibration pulse on both channels from begin on."""
    return dict(power_up(), cal0=[(begin, 1), (begin + 200e-9, 0)], cal1=[(begin + 200e-9, 1), (begin + 1500e-9, 0)])


def event_stimulus(events, release=WAKE):
    """Power-up, then START and STOP pulses of 20 ns at the given (start, stop) times."""
    return dict(power_up(release),
                start=[step for first, _ in events for step in ((first, 1), (first + 20e-9, 0))],
                stop=[step for _, last in events for step in ((last, 1), (last + 20e-9, 0))])


def edge(index):
    """Time of the clock's rising edge of that index."""
    return FIRST_EDGE + index * PERIOD


def residue(event):
    """Time from an event to the second rising clock edge after it."""
    phase = (event - FIRST_EDGE) / PERIOD
    return (math.floor(phase + 1e-9) + 2) * PERIOD - (event - FIRST_EDGE)


# A run ends a little after its last valid code, which comes about K r after the last residue;
# k is the predicted K plus two, and the fixed terms hold the logic's few periods.
def calibration_end(k):
    """Stop time of a one- and two-period calibration whose K is at most k."""
    return CALIBRATION_BEGIN + 3 * k * PERIOD + 250e-9


def conversion_end(start, stop, k):
    """Stop time of a run whose last conversion has these events, at a stretch of at most k; either ramp may end last."""
    return max(event + residue(event) * k for event in (start, stop)) + 100e-9


def calibration_deck(conditions, codes, title, stop_time=CALIBRATION_TIME):
    """A one- and a two-period calibration of both channels after power-up, at trim codes (start, stop)."""
    return whole_deck(conditions, codes, calibration_stimulus(), stop_time, title)


def calibration_counts(record, name, after=0.0):
    """{channel: (one-period count, two-period count)} from the first two results after a time."""
    results = [result for result in record.results() if result[0] > after]
    if len(results) < 2 or any(result[1] or result[2] != 0 for result in results[:2]):
        raise RunError(f"{name}: expected two calibration results with coarse 0, got {results[:2]}")
    found = {}
    for channel, column in (("start", 3), ("stop", 4)):
        one, two = results[0][column], results[1][column]
        if not 0 < one < two:
            raise RunError(f"{name}: the {channel} channel counted {one} at one period and {two} at two")
        found[channel] = (one, two)
    return found


def ramp_stretch(record, meas, after=0.0):
    """{channel: K} from C2 - C1 of the first two calibration ramps after a time; a record, never a held constant."""
    found = {}
    for channel in ("start", "stop"):
        starts = [time for time in record.ramp_starts(channel) if time > after][:2]
        if len(starts) < 2:
            raise RunError(f"the {channel} channel ran {len(starts)} calibration ramps, not 2")
        one, two = (record.ramp_duration(channel, start, meas) for start in starts)
        found[channel] = meas.stretch_factor(one, two, PERIOD, 2 * PERIOD)
    return found


def conversions(record, name, count):
    """[(valid time, coarse, fine_start, fine_stop)] of the count conversions in a record."""
    results = record.results()
    if len(results) != count:
        raise RunError(f"{name} gave {len(results)} results, not {count}: {results}")
    if any(overflow for _, overflow, _, _, _ in results):
        raise RunError(f"{name} raised overflow: {results}")
    return [(valid_time, coarse, fine_start, fine_stop) for valid_time, _, coarse, fine_start, fine_stop in results]


def production_trim(trim, meas, target=64.0):
    """(codes, i2, {channel: (code, predicted K)}): the dc trim table, and each channel's code from its counts at the
    default code and the trim law."""
    default = calibration_deck(trim, (DEFAULT_CODE,) * 2, "calibration at the default code")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        table = pool.submit(trim_currents, trim)
        records = pool.submit(run_whole_all, trim, [(default, "default_code")], 1)
        codes, i2 = table.result()
        counts = calibration_counts(records.result()["default_code"], "default_code")

    # the code from the trim law, as a tester has it; the dc table stays a record
    law_codes = list(range(meas.TRIM_CODES))
    law_i2 = [meas.TRIM_BASE + code for code in law_codes]
    chosen = {}
    for channel in CHANNELS:
        one, two = counts[channel]
        k_default = meas.constants_from_counts([(one, 1.0, 1), (two, 1.0, 2)])[0]
        chosen[channel] = meas.pick_code(k_default, law_codes, law_i2, target)
        print(f"# {channel}: counts {one} and {two} at code {DEFAULT_CODE}, K {k_default:.2f} there, "
              f"code {chosen[channel][0]} for K {chosen[channel][1]:.2f}")
    return codes, i2, chosen


def load_meas():
    import importlib.util
    spec = importlib.util.spec_from_file_location("tdcmeas", ROOT / "tools" / "tdcmeas.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
