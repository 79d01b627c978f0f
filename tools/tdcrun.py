"""Whole-circuit and block runs for the command benches: decks, ngspice, and their records."""

import concurrent.futures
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

def trim_currents(conditions):
    """I2 of a ramp source with its own bias over the 64 codes, as (codes, i2)."""
    deck = conditions.preamble("trim currents over the 64 codes") + f"""
.include "{ROOT}/circuits/tdc_bias.spice"
.include "{ROOT}/circuits/tdc_ramp_source.spice"
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias vbp 0 10u
ribias vbp 0 10meg
cibias vbp 0 1p
xbias vbp vbc vdda 0 tdc_bias
xrs vbp vbc ramp rampb t0 t1 t2 t3 t4 t5 c2 vdda 0 tdc_ramp_source
xbrmp ramp vddd vddd 0 sg13g2_buf_2
xbrmpb rampb 0 vddd 0 sg13g2_buf_2
""" + "".join(f"vt{k} tin{k} 0 {{vddd*b{k}}}\nxbt{k} t{k} tin{k} vddd 0 sg13g2_buf_2\n" for k in range(6)) + """vc2 c2 0 0.17
.control
let i2 = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = rest - 2*floor(rest/2)
    alterparam b$&bit = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  reset
  op
  let i2[code] = i(vc2)
  destroy
  let code = code + 1
end
let codes = vector(64)
setscale codes
wrdata trim_currents.txt i2
.endc"""
    simulate(deck, "trim_currents", conditions.folder)
    table = np.loadtxt(conditions.folder / "trim_currents.txt")
    if table.shape != (64, 2):
        raise RunError(f"trim_currents.txt holds {table.shape} values, not 64 codes")
    return table[:, 0].round().astype(int), table[:, 1]


# one channel

def channel_factor_deck(conditions, code, title):
    """The channel testbench at one trim code; it prints factor, the stretch from its two calibration ramps."""
    return conditions.preamble(title) + f"""
.include "{ROOT}/benches/channel_tb.sp"
.param code={code}
.tran 10n 2440n
.control
run
let reached = time[length(time) - 1]
if reached < 2.4399e-6
  echo error: transient stopped at $&reached s
  quit 1
end
linearize v(xch.c2) v(xch.c1)
let diff = v(xch.c2) - v(xch.c1)
meas tran cross_one_period when diff=0 rise=1 from=70n to=840n
meas tran cross_two_periods when diff=0 rise=1 from=940n to=2430n
let factor = ((cross_two_periods - 932.5e-9) - (cross_one_period - 62.5e-9)) / 10e-9
print factor
.endc"""


def channel_factor(conditions, code, name, meas):
    """Stretch factor of one channel at a trim code, from the channel testbench."""
    log = simulate(channel_factor_deck(conditions, code, f"{name}: channel at code {code}"), name,
                   Path(conditions.folder) / name)
    return meas.read_figures(log, ["factor"])["factor"]


def trim_code(conditions, meas):
    """(code, K at the default code, extra codes, their K over the chosen code's): the code whose K is nearest 64.

    K at the default code comes from the channel testbench, which has the netlist of each
    channel of the whole circuit; the whole-circuit benches run no mismatch, so one code serves both.
    The extra codes are calibrated for one period each, to bracket theta more closely.
    """
    codes, i2 = trim_currents(conditions)
    k_default = channel_factor(conditions, DEFAULT_CODE, "default_code", meas)
    code, k_code = meas.pick_code(k_default, codes, i2)
    extra, k_extra, _ = meas.calibration_codes(code, k_code, codes, i2)
    return code, k_default, extra, [k / k_code for k in k_extra]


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


WAKE = 50e-9
CALIBRATION_BEGIN = 150e-9
CALIBRATION_TIME = 2.5e-6
ONE_PERIOD_TIME = 850e-9


def power_up(release=WAKE):
    """Power applied with PD high and the logic in reset, so the front ends start cleared; PD falls at release."""
    return {"pd": [(0.0, 1), (release, 0)], "rst_n": [(40e-9, 1)]}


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


def calibration_runs(conditions, code, extra, title):
    """The calibration at the chosen code, and a one-period calibration at each extra code, both channels alike."""
    runs = [(whole_deck(conditions, (code, code), calibration_stimulus(), CALIBRATION_TIME, f"{title} at code {code}"),
             "calibration")]
    one_period = dict(power_up(), cal0=[(CALIBRATION_BEGIN, 1), (CALIBRATION_BEGIN + 200e-9, 0)])
    for other in extra:
        runs.append((whole_deck(conditions, (other, other), one_period, CALIBRATION_BEGIN + ONE_PERIOD_TIME,
                                f"{title}, one period at code {other}"), f"calibration_{other}"))
    return runs


def one_period_counts(record, name):
    """(start count, stop count) of the one one-period calibration in a record."""
    results = record.results()
    if len(results) != 1 or results[0][1] or results[0][2] != 0:
        raise RunError(f"{name}: expected one one-period calibration with coarse 0, got {results}")
    return results[0][3], results[0][4]


def calibration(record, meas, after=0.0):
    """K of each channel from the first two calibrations after a time, with their counts: {channel: (k, points)}."""
    results = [result for result in record.results() if result[0] > after]
    if len(results) < 2 or results[0][2] != 0 or results[1][2] != 0:
        raise RunError(f"expected two calibration results with coarse 0, got {results[:2]}")
    found = {}
    for channel, column in (("start", 3), ("stop", 4)):
        starts = [time for time in record.ramp_starts(channel) if time > after][:2]
        if len(starts) < 2:
            raise RunError(f"the {channel} channel ran {len(starts)} calibration ramps, not 2")
        one, two = (record.ramp_duration(channel, start, meas) for start in starts)
        k = meas.stretch_factor(one, two, PERIOD, 2 * PERIOD)
        found[channel] = (k, [(results[0][column], k, 1.0), (results[1][column], k, 2.0)])
    return found


def held_constants(records, extra, ratios, meas):
    """{channel: (k, theta, width)}: K at the chosen code, theta bracketed by its counts and those at the extra codes."""
    found = calibration(records["calibration"], meas)
    counts = [one_period_counts(records[f"calibration_{other}"], f"calibration_{other}") for other in extra]
    held = {}
    for channel, (k, points) in found.items():
        column = ("start", "stop").index(channel)
        more = [(count[column], k * ratio, 1.0) for count, ratio in zip(counts, ratios)]
        theta, width = meas.theta_from_counts(points + more)
        held[channel] = (k, theta, width)
    return held


def conversion(record, name):
    """(valid time, coarse, fine_start, fine_stop) of the one conversion in a record."""
    results = record.results()
    if len(results) != 1:
        raise RunError(f"{name} gave {len(results)} results, not one: {results}")
    valid_time, overflow, coarse, fine_start, fine_stop = results[0]
    if overflow:
        raise RunError(f"{name} raised overflow")
    return valid_time, coarse, fine_start, fine_stop


def load_meas():
    import importlib.util
    spec = importlib.util.spec_from_file_location("tdcmeas", ROOT / "tools" / "tdcmeas.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
