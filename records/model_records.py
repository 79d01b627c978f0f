#!/usr/bin/python3
"""Production trim and conversions of the real-number model through the conversion logic."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tdcmeas  # noqa: E402

PERIOD_NS = 10.0
LSB_NS = PERIOD_NS / tdcmeas.LSB_PER_PERIOD
TARGET = 64.0
CHANNELS = ("start", "stop")
SOURCES = [ROOT / "rtl" / "tdc_control.sv", ROOT / "model" / "tdc_model.sv", ROOT / "model" / "model_records_tb.sv"]
TESTBENCH = "model_records_tb"
BIT_NAMES = [f"I2_BIT{bit}" for bit in range(6)]

# start phases of the 37.3 ns conversions in benches/conversion.py, after a rising edge
CONVERSION_BENCH_PHASES = {"interval_b": 0.1, "wake": 2.8}
INTERVAL_NS = 37.3
LONGEST_NS = 10235.0

MeasureError = tdcmeas.MeasureError
_DEFPARAM = re.compile(r"^\s*defparam\s+[\w.]+\.(\w+)\s*=\s*(\S+)\s*;\s*$")


# inputs

def read_defparams(path):
    """{name: value} of the defparam lines of a corner_parameters.sv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip().startswith("defparam"):
            continue
        match = _DEFPARAM.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a defparam line: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: non-finite value")
        if match[1] in found:
            raise MeasureError(f"{path}: {match[1]} set twice")
        found[match[1]] = value
    needed = ["I1", "C1", "C2", "I2_BASE"] + BIT_NAMES
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def read_noise_mv(path):
    """total_noise_mv of a noise bench log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    value = tdcmeas.read_figures(path.read_text(), ["total_noise_mv"])["total_noise_mv"]
    if not 0 < value < 10:
        raise MeasureError(f"{path}: total_noise_mv = {value} is not a plausible noise")
    return value


# model runs

def defparam_text(common, channels=None, noise_v=0.0):
    """A corner_parameters module: common parameters on tdc_model, per-channel ones on its channels."""
    lines = ["module corner_parameters;"]
    for name, value in common.items():
        lines.append(f"    defparam {TESTBENCH}.model.{name} = {value:.9e};")
    for channel, parameters in (channels or {}).items():
        for name, value in parameters.items():
            lines.append(f"    defparam {TESTBENCH}.model.{channel}_channel.{name} = {value:.9e};")
    lines.append(f"    defparam {TESTBENCH}.model.NOISE = {noise_v:.9e};")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def parse_run(text, calibrations=0, conversions=0):
    """(calibration rows, conversion rows, stretch rows) of a testbench log, which must be complete and clean."""
    found = {"calibration": [], "conversion": [], "stretch": []}
    widths = {"calibration": 6, "conversion": 7, "stretch": 4}
    failures = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "FAIL":
            raise MeasureError(f"testbench: {line.strip()}")
        if words[:2] == ["failures", "="] and len(words) == 3:
            failures = int(words[2])
        elif words[0] in widths:
            if len(words) != widths[words[0]] + 1:
                raise MeasureError(f"testbench line garbled: {line.strip()!r}")
            try:
                row = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"testbench line garbled: {line.strip()!r}") from None
            found[words[0]].append(row)
    if failures is None:
        raise MeasureError("testbench did not finish")
    if failures:
        raise MeasureError(f"testbench reports {failures} failures")
    if len(found["calibration"]) != calibrations or len(found["conversion"]) != conversions:
        raise MeasureError(f"testbench gave {len(found['calibration'])} calibrations and "
                           f"{len(found['conversion'])} conversions, expected {calibrations} and {conversions}")
    return found["calibration"], found["conversion"], found["stretch"]


class Model:
    """The testbench compiled once with its parameters, run on lists of calibrations and conversions."""

    def __init__(self, folder, name, parameters_text, seed=1):
        self.folder = Path(folder)
        self.seed = seed
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        (self.folder / f"{name}_parameters.sv").write_text(parameters_text)
        build = subprocess.run(["iverilog", "-g2012", "-o", f"{name}.vvp"] + [str(path) for path in SOURCES]
                               + [f"{name}_parameters.sv"], cwd=self.folder, capture_output=True, text=True)
        if build.returncode != 0:
            raise MeasureError(f"iverilog failed on {name}: {build.stderr.strip()}")
        self.runs = 0

    def run(self, calibrations=(), conversions=(), codes=None):
        self.runs += 1
        label = f"{self.name}_{self.runs}"
        arguments = [f"+seed={1000 * self.seed + self.runs}"]
        if calibrations:
            (self.folder / f"{label}_calibrations.txt").write_text(
                "".join(f"{start} {stop}\n" for start, stop in calibrations))
            arguments.append(f"+calibrations={label}_calibrations.txt")
        if conversions:
            (self.folder / f"{label}_conversions.txt").write_text(
                "".join(f"{phase:.6f} {interval:.6f}\n" for phase, interval in conversions))
            arguments += [f"+conversions={label}_conversions.txt", f"+trim_start={codes[0]}", f"+trim_stop={codes[1]}"]
        run = subprocess.run(["vvp", "-n", f"{self.name}.vvp"] + arguments, cwd=self.folder, capture_output=True,
                             text=True)
        (self.folder / f"{label}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise MeasureError(f"{label}: vvp failed: {run.stderr.strip()}")
        return parse_run(run.stdout, len(calibrations), len(conversions))


# production trim

def trim_law(parameters):
    """(codes, i2) of the model's own trim law."""
    codes = np.arange(tdcmeas.TRIM_CODES)
    i2 = parameters["I2_BASE"] + sum(((codes >> bit) & 1) * parameters[name] for bit, name in enumerate(BIT_NAMES))
    return codes, i2


def production_trim(model, laws, target=TARGET, repeats=1):
    """Each channel's code and held (K, theta) from the model's calibration counts at 1.2 V and 27 C.

    A calibration at the default code gives K there, the trim law gives the code nearest the
    target, and calibrations at that code and its neighbours give K and theta. With one
    calibration each, the counts bracket K and theta, as in benches/conversion.py. With noise
    one count can disagree with the others, so every calibration is repeated and the mean
    counts are fitted (constants_from_mean_counts). laws maps each channel to its (codes, i2).
    """
    default = tdcmeas.DEFAULT_CODE
    rows = repeated(model, [(default, default)], repeats)
    chosen, held, k_default = {}, {}, {}
    for column, channel in enumerate(CHANNELS):
        one, two = (np.mean([row[0][2 * periods + column] for row in rows]) for periods in (1, 2))
        if repeats == 1:
            k_default[channel] = tdcmeas.constants_from_counts([(one, 1.0, 1), (two, 1.0, 2)])[0]
        else:
            k_default[channel] = float(two - one)
        chosen[channel] = tdcmeas.pick_code(k_default[channel], *laws[channel], target)[0]

    neighbours = {channel: tdcmeas.neighbour_codes(chosen[channel]) for channel in CHANNELS}
    rows = repeated(model, list(zip(neighbours["start"], neighbours["stop"])), repeats)
    for column, channel in enumerate(CHANNELS):
        ratios = tdcmeas.stretch_ratios(*laws[channel], chosen[channel], neighbours[channel])
        points = []
        for index, ratio in enumerate(ratios):
            for periods in (1, 2):
                counts = [row[index][2 * periods + column] for row in rows]
                points.append((float(np.mean(counts)), ratio, periods))
        if repeats == 1:
            held[channel] = tdcmeas.constants_from_counts(points)[:2]
        else:
            held[channel] = constants_from_mean_counts(points)
    return chosen, held, k_default


def repeated(model, calibrations, repeats):
    """The rows of the same calibrations run repeats times, each run with its own noise."""
    if repeats < 1:
        raise MeasureError(f"{repeats} repeats of a calibration")
    return [model.run(calibrations=calibrations)[0] for _ in range(repeats)]


def constants_from_mean_counts(points):
    """(K, theta) from mean counts of repeated calibrations, (mean count, ratio, periods) each.

    The comparator's noise dithers the count about K ratio periods + theta, so its mean lies
    half a count above that line when the noise spans a good part of a count; a least-squares
    line through the means gives K and theta. Without noise use the bracket of tools/tdcmeas.py.
    """
    if len(points) < 2:
        raise MeasureError(f"{len(points)} mean counts, at least two needed")
    stretch, means = [], []
    for mean, ratio, periods in points:
        if not all(math.isfinite(value) for value in (mean, ratio, periods)) or ratio <= 0 or periods <= 0:
            raise MeasureError(f"mean count {mean}, ratio {ratio} or periods {periods} is not usable")
        stretch.append(ratio * periods)
        means.append(mean)
    if np.ptp(stretch) < 0.5:
        raise MeasureError("the mean counts need calibrations of one and two periods")
    slope, intercept = np.polyfit(stretch, means, 1)
    return float(slope), float(intercept - 0.5)


def fit_stretch(counts, ratios):
    """K at the reference code from (one-period, two-period) counts at many codes.

    ratios holds K at each code over K at the reference code. Each difference of counts reads
    K at its code to within a count, so the mean over the codes, scaled back, reads K to a small
    part of a count. A joint bracket would fail here, because theta moves with the code.
    """
    if len(counts) != len(ratios) or len(counts) < 2:
        raise MeasureError(f"{len(counts)} count pairs for {len(ratios)} ratios")
    estimates = []
    for (one, two), ratio in zip(counts, ratios):
        if not (math.isfinite(one) and math.isfinite(two) and 0 < one < two):
            raise MeasureError(f"counts {one} and {two} are not a one- and a two-period calibration")
        if not (math.isfinite(ratio) and ratio > 0):
            raise MeasureError(f"stretch ratio {ratio} is not positive")
        estimates.append((two - one) / ratio)
    return float(np.mean(estimates))


def interval_errors(conversions, held):
    """[(phase ns, interval ns, error LSB)] of valid conversions with the held constants; an overflow fails."""
    (k1, theta1), (k2, theta2) = held["start"], held["stop"]
    errors = []
    for phase, interval, coarse, fine_start, fine_stop, valid, overflow in conversions:
        if not valid or overflow:
            raise MeasureError(f"{interval} ns at phase {phase} ns gave no valid code")
        code = tdcmeas.interval_lsb(coarse, fine_start, fine_stop, k1, k2, theta1, theta2)
        errors.append((phase, interval, code - interval / LSB_NS))
    return errors


def statistics(errors):
    """(worst, mean, rms, sigma) of the errors in LSB."""
    values = np.array([error for _, _, error in errors], dtype=float)
    worst = tdcmeas.worst(values)
    return worst, float(values.mean()), float(np.sqrt(np.mean(values ** 2))), float(values.std())


def worst_case(errors):
    """(phase, interval, error) of the largest error by magnitude."""
    if not errors:
        raise MeasureError("no conversions")
    return max(errors, key=lambda row: abs(row[2]))


# stimulus

def phase_grid(count):
    """count start phases spread evenly over a period, none on a clock edge."""
    return [(index + 0.5) * PERIOD_NS / count for index in range(count)]


def range_conversions(intervals, phases):
    """intervals spread over the range up to the longest, each at phases starts whose grid moves each time."""
    golden = (math.sqrt(5) - 1) / 2
    found = []
    for index in range(1, intervals + 1):
        interval = round(LONGEST_NS * index / intervals, 4)
        shift = (index * golden) % 1.0
        found += [(round((step + shift) * PERIOD_NS / phases, 4), interval) for step in range(phases)]
    return found


# phase sweep at one corner

def chain(folder, name, parameters, noise_v, seed, conversions, repeats=1):
    """Trim, then conversions with the constants held; returns (codes, held, k_default, stretch, errors)."""
    model = Model(folder, name, defparam_text(parameters, noise_v=noise_v), seed)
    law = trim_law(parameters)
    chosen, held, k_default = production_trim(model, {channel: law for channel in CHANNELS}, repeats=repeats)
    _, rows, stretch = model.run(conversions=conversions, codes=(chosen["start"], chosen["stop"]))
    return chosen, held, k_default, stretch[-1], interval_errors(rows, held)


def print_trim(tag, chosen, held, k_default, stretch):
    for column, channel in enumerate(CHANNELS):
        k, theta = held[channel]
        print(f"# {tag} {channel}: K {k_default[channel]:.3f} at code {tdcmeas.DEFAULT_CODE}, code {chosen[channel]}, "
              f"held K {k:.4f} and theta {theta:.3f}, model K {stretch[2 + column]:.4f}")


def print_statistics(name, errors):
    worst, mean, rms, sigma = statistics(errors)
    print(f"{name}_worst_lsb = {worst:.4f}")
    print(f"{name}_rms_lsb = {rms:.4f}")
    print(f"{name}_band_low_lsb = {mean - 3 * sigma:.4f}")
    print(f"{name}_band_high_lsb = {mean + 3 * sigma:.4f}")


def write_errors(path, errors):
    with open(path, "w") as table:
        for phase, length, error in errors:
            table.write(f"{phase:.4f} {length:.4f} {error:.5f}\n")


def phase_sweep(arguments):
    parameters = read_defparams(arguments.parameters)
    noise_mv = read_noise_mv(arguments.noise)
    noise_v = 1e-3 * noise_mv
    folder = Path(arguments.out)
    print(f"noise_mv = {noise_mv:.5f}")
    print(f"calibration_repeats = {arguments.repeats}")

    phases = phase_grid(arguments.phases)
    interval = [(phase, INTERVAL_NS) for phase in phases]
    bench = [(phase, INTERVAL_NS) for phase in CONVERSION_BENCH_PHASES.values()]

    # with noise: trim, 37.3 ns over the phases, then the range
    chosen, held, k_default, stretch, errors = chain(folder, "noise", parameters, noise_v, arguments.seed,
                                                     interval + range_conversions(arguments.intervals,
                                                                                  arguments.range_phases),
                                                     arguments.repeats)
    print_trim("with noise", chosen, held, k_default, stretch)
    print_statistics("interval", errors[:len(interval)])
    phase, _, error = worst_case(errors[:len(interval)])
    print(f"interval_worst_phase_ns = {phase:.3f}")
    print_statistics("range", errors[len(interval):])
    phase, length, error = worst_case(errors[len(interval):])
    print(f"# worst of the range: {length:.4f} ns at phase {phase:.4f} ns, {error:+.4f} LSB")
    write_errors(folder / "noise_errors.txt", errors)

    # without noise: the error that a noiseless transistor bench would see at each phase
    chosen, held, k_default, stretch, errors = chain(folder, "quiet", parameters, 0.0, arguments.seed, interval + bench)
    print_trim("without noise", chosen, held, k_default, stretch)
    print_statistics("quiet_interval", errors[:len(interval)])
    phase, _, error = worst_case(errors[:len(interval)])
    print(f"quiet_interval_worst_phase_ns = {phase:.3f}")
    for (name, bench_phase), (_, _, bench_error) in zip(CONVERSION_BENCH_PHASES.items(), errors[len(interval):]):
        print(f"quiet_{name}_error_lsb = {bench_error:.4f}")
        print(f"# conversion bench {name}: phase {bench_phase} ns")

    write_errors(folder / "quiet_errors.txt", errors)


# mismatch samples

SAMPLE_FIGURES = [f"{name}_{channel}" for name in ("k_untrimmed", "code", "k_trimmed_pct", "k_held_error_pct",
                                                   "code_fit", "k_fit_pct") for channel in CHANNELS]
SAMPLE_FIGURES += ["interval_error_lsb", "interval_rms_lsb", "range_error_lsb"]


def read_samples(folder):
    """({sample: figures}, [failed samples]) of the command logs of a mismatch run."""
    logs = sorted(Path(folder).glob("spec/mismatch/*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise MeasureError(f"{folder}: no sample logs")
    found, failed = {}, []
    for log in logs:
        sample = int(log.parent.name.rsplit("_", 1)[1])
        try:
            found[sample] = tdcmeas.read_figures(log.read_text(), SAMPLE_FIGURES)
        except MeasureError:
            failed.append(sample)
    return found, failed


def pooled(samples, name):
    return np.array([figures[f"{name}_{channel}"] for figures in samples.values() for channel in CHANNELS])


def mismatch_summary(arguments):
    samples, failed = read_samples(arguments.run)
    print(f"samples = {len(samples)}")
    print(f"failed_samples = {len(failed)}")
    if failed:
        print(f"# failed samples: {' '.join(str(sample) for sample in failed)}")
    if not samples:
        raise MeasureError("no sample gave its figures")

    untrimmed = pooled(samples, "k_untrimmed")
    print(f"k_untrimmed_mean = {untrimmed.mean():.4f}")
    print(f"k_untrimmed_sigma_pct = {100 * untrimmed.std() / untrimmed.mean():.4f}")
    for flow in ("code", "code_fit"):
        codes = pooled(samples, flow).astype(int)
        values, counts = np.unique(codes, return_counts=True)
        print(f"{flow}_low = {codes.min()}")
        print(f"{flow}_high = {codes.max()}")
        print(f"# {flow}: " + ", ".join(f"{value} ({count})" for value, count in zip(values, counts)))
    for name in ("k_trimmed_pct", "k_fit_pct", "k_held_error_pct"):
        values = pooled(samples, name)
        print(f"{name}_worst = {tdcmeas.worst(values):.4f}")
        print(f"{name}_rms = {np.sqrt(np.mean(values ** 2)):.4f}")

    interval = np.array([figures["interval_error_lsb"] for figures in samples.values()])
    print(f"interval_error_worst_lsb = {tdcmeas.worst(interval):.4f}")
    rms = np.array([figures["interval_rms_lsb"] for figures in samples.values()])
    print(f"interval_rms_lsb = {np.sqrt(np.mean(rms ** 2)):.4f}")
    spread = np.array([figures["range_error_lsb"] for figures in samples.values()])
    print(f"range_error_worst_lsb = {tdcmeas.worst(spread):.4f}")

    # channels trimmed to either side of 64
    opposite = [sample for sample, figures in samples.items()
                if figures["k_trimmed_pct_start"] * figures["k_trimmed_pct_stop"] < 0]
    print(f"opposite_samples = {len(opposite)}")
    if opposite:
        worst = max(opposite, key=lambda sample: abs(samples[sample]["interval_error_lsb"]))
        figures = samples[worst]
        print(f"opposite_interval_error_worst_lsb = {figures['interval_error_lsb']:.4f}")
        print(f"# worst of them: sample {worst}, K {figures['k_trimmed_pct_start']:+.3f} % and "
              f"{figures['k_trimmed_pct_stop']:+.3f} %, range {figures['range_error_lsb']:+.4f} LSB")

    beyond = [sample for sample, figures in samples.items()
              if abs(figures["interval_error_lsb"]) > arguments.limit or abs(figures["range_error_lsb"]) > arguments.limit]
    print(f"samples_beyond_limit = {len(beyond)}")
    if failed or beyond:
        raise MeasureError(f"{len(failed)} samples failed and {len(beyond)} exceed {arguments.limit} LSB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("phases", help="37.3 ns over the start phase and intervals over the range")
    sweep.add_argument("--parameters", required=True, help="corner_parameters.sv of a model bench run")
    sweep.add_argument("--noise", required=True, help="log of a noise bench run")
    sweep.add_argument("--out", required=True)
    sweep.add_argument("--phases", type=int, default=1000)
    sweep.add_argument("--intervals", type=int, default=256)
    sweep.add_argument("--range-phases", type=int, default=16)
    sweep.add_argument("--seed", type=int, default=1)
    sweep.add_argument("--repeats", type=int, default=16, help="runs of each calibration with noise")
    summary = commands.add_parser("mismatch", help="trim and interval error over the samples of a mismatch run")
    summary.add_argument("--run", required=True, help="output folder of signoff sim on records/model_mismatch.toml")
    summary.add_argument("--limit", type=float, default=2.0, help="interval error limit, LSB")
    arguments = parser.parse_args(argv)
    try:
        {"phases": phase_sweep, "mismatch": mismatch_summary}[arguments.command](arguments)
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
