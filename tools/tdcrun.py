"""Whole-circuit and block runs for the command benches: decks, ngspice, and their records."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
FIRST_EDGE = 2.5e-9
DEFAULT_CODE = 28

_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"unknown subckt|could not find|^\s*no such vector|cannot open")


class RunError(RuntimeError):
    """An ngspice run that failed or gave no usable record."""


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


def simulate(deck, name, folder, minutes=40):
    """Run one deck in its folder; any ngspice error, crash or time-out raises."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if _ERRORS.search(line) and "redefinition" not in line]
    if done.returncode != 0 or bad:
        raise RunError(f"{name}: ngspice failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); see {path.with_suffix('.log')}")
    if re.search(r"Transient op finished", log):
        raise RunError(f"{name}: the operating point converged only by ngspice's transient fallback")
    return log


# trim currents by dc

def trim_currents(conditions):
    """I2 of a ramp source with its own bias over the 64 codes, as (codes, i2)."""
    deck = conditions.preamble("trim currents over the 64 codes") + f"""
.include "{ROOT}/circuits/tdc_bias.spice"
.include "{ROOT}/circuits/tdc_powerdown.spice"
.include "{ROOT}/circuits/tdc_ramp_source.spice"
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
ibias ibias 0 10u
ribias ibias 0 10meg
xbias ibias vbp vbc vdda 0 tdc_bias
xpd pd vbc vbcs vdda 0 tdc_powerdown
xrs vbp vbcs ramp rampb t0 t1 t2 t3 t4 t5 c2 vdda 0 tdc_ramp_source
xbpd pd 0 vddd 0 sg13g2_buf_2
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
    simulate(deck, "trim_currents", conditions.folder, minutes=10)
    table = np.loadtxt(conditions.folder / "trim_currents.txt")
    if table.shape != (64, 2):
        raise RunError(f"trim_currents.txt holds {table.shape} values, not 64 codes")
    return table[:, 0].round().astype(int), table[:, 1]


# whole circuit

_OUTPUTS = (["valid", "busy", "overflow"] + [f"c{bit}" for bit in range(11, -1, -1)]
            + [f"fs{bit}" for bit in range(7, -1, -1)] + [f"fp{bit}" for bit in range(7, -1, -1)])
_ANALOG = ["xcore.xstart.c1", "xcore.xstart.c2", "xcore.xstop.c1", "xcore.xstop.c2",
           "xcore.xstart.ramp", "xcore.xstop.ramp", "xcore.vbp", "start", "stop", "pd"]


def pwl(points):
    """A pwl source text from (time, 0 or 1) steps, with 100 ps edges."""
    levels = ("0", "{vddd}")
    words, level = ["0 0"], 0
    for time, new in points:
        if new != level:
            words.append(f"{time:.9g} {levels[level]} {time + 100e-12:.9g} {levels[new]}")
            level = new
    return "pwl(" + " ".join(words) + ")"


def whole_deck(conditions, codes, stimulus, stop_time, title):
    """The whole circuit with its logic in d_cosim. stimulus maps start, stop, rst_n, pd, cal1, cal0 to (time, 0 or 1) steps."""
    vvp = ROOT / "build" / "rtl" / "tdc_control.vvp"
    if not vvp.exists():
        raise RunError(f"{vvp} is missing; run make first")
    link = conditions.folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    lines = [conditions.preamble(title), f'.include "{ROOT}/circuits/tdc_core.spice"',
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "ibias ibias 0 10u", "ribias ibias 0 10meg",
             "vclk clksrc 0 pulse(0 {vddd} 2.5n 100p 100p 4.9n 10n)", "rclk clksrc clkin 50",
             "xbclk clk clkin vddd 0 sg13g2_buf_4"]
    for pin in ("start", "stop", "rst_n", "pd", "cal1", "cal0"):
        lines += [f"v{pin} {pin}src 0 {pwl(stimulus.get(pin, []))}", f"r{pin} {pin}src {pin}in 50",
                  f"xb{pin} {pin} {pin}in vddd 0 sg13g2_buf_2"]
    for side, code in zip(("ts", "tp"), codes):
        for bit, level in enumerate(bits(code)):
            lines.append(f"xb{side}{bit} {side}{bit} {'vddd' if level else '0'} vddd 0 sg13g2_buf_2")
    trims = " ".join(f"{side}{bit}" for side in ("ts", "tp") for bit in range(6))
    lines += [f"xcore start stop clk ibias pd arm_start arm_stop calgo sync_start sync_stop clr_start clr_stop {trims}",
              "+ beg_start beg_stop cmp_start cmp_stop vdda vddd 0 tdc_core",
              "* every bridge threshold at mid-supply, so icarus sees one edge a clock period",
              ".model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)",
              ".model to_pins dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p)",
              ".model to_record dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)",
              '.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=10p',
              "abridge [clk rst_n pd cal1 cal0 beg_start beg_stop cmp_start cmp_stop]",
              "+ [d_clk d_rst_n d_pd d_cal1 d_cal0 d_beg_start d_beg_stop d_cmp_start d_cmp_stop] to_logic",
              "alogic [d_clk d_rst_n d_pd d_cal1 d_cal0 d_beg_start d_beg_stop d_cmp_start d_cmp_stop]",
              "+ [d_arm_start d_arm_stop d_calgo d_sync_start d_sync_stop d_clr_start d_clr_stop",
              "+ " + " ".join(f"d_{name}" for name in _OUTPUTS),
              "+ " + " ".join(f"d_k{bit}" for bit in range(18, -1, -1)) + "] logic"]
    controls = ["arm_start", "arm_stop", "calgo", "sync_start", "sync_stop", "clr_start", "clr_stop"]
    lines += ["adrive [" + " ".join(f"d_{name}" for name in controls) + "] [" + " ".join(f"l_{name}" for name in controls) + "] to_pins"]
    lines += [f"xb{name} {name} l_{name} vddd 0 sg13g2_buf_2" for name in controls]
    lines += ["arecord [" + " ".join(f"d_{name}" for name in _OUTPUTS) + "] [" + " ".join(f"o_{name}" for name in _OUTPUTS) + "] to_record"]
    saved = [f"v(o_{name})" for name in _OUTPUTS] + [f"v({node})" for node in _ANALOG]
    lines += [f".save {' '.join(saved)}", f".tran 1n {stop_time:.6g}", ".control", "run",
              f"linearize {' '.join(saved)}", f"wrdata record.txt {' '.join(saved)}", ".endc"]
    return "\n".join(lines)


class Record:
    """The 1 ns record of a whole-circuit run."""

    def __init__(self, path):
        names = [f"o_{name}" for name in _OUTPUTS] + _ANALOG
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


def calibration_stimulus(begin):
    """Reset, then a one-period and a two-period calibration pulse on both channels, from begin on."""
    return {"rst_n": [(40e-9, 1)], "cal0": [(begin, 1), (begin + 200e-9, 0)],
            "cal1": [(begin + 200e-9, 1), (begin + 1500e-9, 0)]}


CALIBRATION_TIME = 2.9e-6


def constants(record, meas, after=0.0):
    """K and theta of each channel from the first two calibrations after a time: (results used, {channel: (k, theta)})."""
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
        theta, width = meas.theta_from_counts([(results[0][column], k, 1.0), (results[1][column], k, 2.0)])
        found[channel] = (k, theta)
    return results[:2], found


def load_meas():
    import importlib.util
    spec = importlib.util.spec_from_file_location("tdcmeas", ROOT / "tools" / "tdcmeas.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
