import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_records"
spec = importlib.util.spec_from_file_location("model_records", ROOT / "records" / "model_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)
MeasureError = records.MeasureError


# inputs

def test_defparams_read_by_name():
    found = records.read_defparams(CASES / "corner_parameters.sv")
    assert found["I1"] == pytest.approx(16.171904e-6, rel=1e-9)
    assert found["OFFSET"] == pytest.approx(-5e-6, rel=1e-9)
    assert found["I2_BIT5"] == pytest.approx(253.3061009e-9, rel=1e-9)
    assert len(found) == 17


@pytest.mark.parametrize("case", ["corner_parameters_garbled.sv", "corner_parameters_missing.sv", "absent.sv"])
def test_bad_defparams_fail(case):
    with pytest.raises(MeasureError):
        records.read_defparams(CASES / case)


def test_noise_read():
    assert records.read_noise_mv(CASES / "noise.log") == pytest.approx(0.308115)


@pytest.mark.parametrize("case", ["noise_missing.log", "absent.log"])
def test_bad_noise_fails(case):
    with pytest.raises(MeasureError):
        records.read_noise_mv(CASES / case)


def test_defparam_text_places_channels():
    text = records.defparam_text({"I1": 16e-6}, {"stop": {"C1": 1.4e-12}}, noise_v=3e-4)
    assert "defparam model_records_tb.model.I1 = 1.600000000e-05;" in text
    assert "defparam model_records_tb.model.stop_channel.C1 = 1.400000000e-12;" in text
    assert "defparam model_records_tb.model.NOISE = 3.000000000e-04;" in text


# testbench log

def test_run_log_read():
    calibrations, conversions, stretch = records.parse_run((CASES / "run.log").read_text(), 1, 2)
    assert calibrations == [[28, 28, 66, 68, 132, 135]]
    assert conversions[1] == [2.8, 37.3, 4, 108, 128, 1, 0]
    assert stretch == [[39, 40, 64.1161, 63.8]]


@pytest.mark.parametrize("case", ["run_failed.log", "run_unfinished.log", "run_garbled.log"])
def test_bad_run_log_fails(case):
    with pytest.raises(MeasureError):
        records.parse_run((CASES / case).read_text(), 1, 2)


def test_run_log_short_of_conversions_fails():
    with pytest.raises(MeasureError):
        records.parse_run((CASES / "run.log").read_text(), 1, 3)


# trim

def ideal_parameters():
    parameters = {"I1": 8 * 236e-8, "C1": 1.3e-12, "C2": 8 * 1.3e-12, "I2_BASE": 208e-8}
    parameters.update({f"I2_BIT{bit}": (1 << bit) * 1e-8 for bit in range(6)})
    return parameters


class CountingModel:
    """Counts of ideal channels: N = ceil(K(code) periods + theta), with K(code) = scale 64 236 / (208 + code)."""

    def __init__(self, scales, thetas):
        self.scales = scales
        self.thetas = thetas

    def count(self, column, code, periods):
        k = self.scales[column] * 64 * 236 / (208 + code)
        return math.ceil(k * periods + self.thetas[column])

    def run(self, calibrations=(), conversions=(), codes=None):
        rows = [[start, stop, self.count(0, start, 1), self.count(1, stop, 1),
                 self.count(0, start, 2), self.count(1, stop, 2)] for start, stop in calibrations]
        return rows, [], []


def test_trim_law_of_ideal_parameters():
    codes, i2 = records.trim_law(ideal_parameters())
    assert i2[0] == pytest.approx(208e-8)
    assert i2[28] == pytest.approx(236e-8)
    assert i2[63] == pytest.approx(271e-8)


def test_production_trim_picks_codes_on_either_side():
    # K at code 28 is 64 x 1.047 for the start channel and 64 / 1.047 for the stop channel
    law = records.trim_law(ideal_parameters())
    model = CountingModel((1.047, 1 / 1.047), (0.3, -0.6))
    chosen, held, k_default = records.production_trim(model, {"start": law, "stop": law})
    assert k_default["start"] == pytest.approx(67, abs=1)
    assert k_default["stop"] == pytest.approx(61.1, abs=1)
    assert chosen["start"] > 28 > chosen["stop"]
    for column, channel in enumerate(records.CHANNELS):
        k_true = model.scales[column] * 64 * 236 / (208 + chosen[channel])
        assert held[channel][0] == pytest.approx(k_true, abs=0.3)
        assert held[channel][1] == pytest.approx(model.thetas[column], abs=0.5)


def test_fit_stretch_reads_a_fraction_of_a_count():
    law = records.trim_law(ideal_parameters())
    model = CountingModel((67.3 / 64, 1.0), (0.4, 0.4))
    ratios = records.tdcmeas.stretch_ratios(*law, 28, list(range(64)))
    counts = [(model.count(0, code, 1), model.count(0, code, 2)) for code in range(64)]
    assert records.fit_stretch(counts, ratios) == pytest.approx(67.3, abs=0.15)


@pytest.mark.parametrize("counts, ratios", [
    ([(67, 134), (68, 134)], [1.0]),
    ([(134, 67), (135, 68)], [1.0, 1.0]),
    ([(67, math.nan), (68, 135)], [1.0, 1.0]),
    ([(67, 134), (68, 135)], [1.0, -1.0]),
])
def test_fit_stretch_bad_input_fails(counts, ratios):
    with pytest.raises(MeasureError):
        records.fit_stretch(counts, ratios)


# conversions

def test_interval_error_known_and_sign():
    held = {"start": (64.0, 0.0), "stop": (64.0, 0.0)}
    # 64 x 3 + 125 - 81 = 236 LSB against 37.3 ns = 238.72 LSB
    (_, _, error), = records.interval_errors([[0.1, 37.3, 3, 125, 81, 1, 0]], held)
    assert error == pytest.approx(-2.72, abs=1e-9)
    (_, _, swapped), = records.interval_errors([[0.1, 37.3, 3, 81, 125, 1, 0]], held)
    assert swapped == pytest.approx(-90.72, abs=1e-9)


def test_interval_error_uses_each_channel_constants():
    held = {"start": (32.0, 1.0), "stop": (64.0, 0.0)}
    (_, _, error), = records.interval_errors([[0.0, 10.0, 0, 65, 0, 1, 0]], held)
    assert error == pytest.approx(64 * 64 / 32 - 64, abs=1e-9)


def test_overflow_fails():
    held = {"start": (64.0, 0.0), "stop": (64.0, 0.0)}
    with pytest.raises(MeasureError):
        records.interval_errors([[0.1, 10245.0, 1024, 125, 81, 0, 1]], held)


@pytest.mark.parametrize("values", [(0.5, -1.5, 1.0), (0.5, 1.0, -1.5), (-1.5, 1.0, 0.5)])
def test_worst_in_any_order(values):
    errors = [(float(index), 37.3, value) for index, value in enumerate(values)]
    phase, _, error = records.worst_case(errors)
    assert error == -1.5
    assert phase == values.index(-1.5)
    assert records.statistics(errors)[0] == -1.5


def test_statistics_known():
    errors = [(0.0, 37.3, value) for value in (1.0, -1.0, 1.0, -1.0)]
    worst, mean, rms, sigma = records.statistics(errors)
    assert mean == pytest.approx(0.0)
    assert rms == pytest.approx(1.0)
    assert sigma == pytest.approx(1.0)


def test_statistics_without_errors_fails():
    with pytest.raises(MeasureError):
        records.statistics([])


def test_stimulus_spans_the_range():
    assert len(records.phase_grid(1000)) == 1000
    assert all(0 < phase < 10 for phase in records.phase_grid(1000))
    conversions = records.range_conversions(256, 16)
    assert len(conversions) == 4096
    assert max(interval for _, interval in conversions) == pytest.approx(10235.0)
    assert min(interval for _, interval in conversions) == pytest.approx(10235.0 / 256, abs=1e-3)
    assert all(0 <= phase < 10 for phase, _ in conversions)


# mismatch samples

def sample_folder(tmp_path, logs):
    for sample, text in logs.items():
        folder = tmp_path / "spec" / "mismatch" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def edited(changes):
    text = (CASES / "sample.log").read_text()
    for name, value in changes.items():
        text = "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line for line in text.splitlines())
    return text + "\n"


@pytest.mark.parametrize("first, second", [(1.1, -1.6), (-1.6, 1.1)])
def test_summary_worst_and_opposite_samples(tmp_path, capsys, first, second):
    folder = sample_folder(tmp_path, {
        1: edited({"interval_error_lsb": first}),
        2: edited({"interval_error_lsb": second, "k_trimmed_pct_stop": 0.1}),
    })
    records.main(["mismatch", "--run", str(folder)])
    figures = records.tdcmeas.read_figures(capsys.readouterr().out)
    assert figures["samples"] == 2
    assert figures["interval_error_worst_lsb"] == -1.6
    assert figures["opposite_samples"] == 1
    assert figures["opposite_interval_error_worst_lsb"] == first
    assert figures["k_trimmed_pct_worst"] == -1.2
    assert figures["code_low"] == 39 and figures["code_high"] == 43


def test_summary_fails_on_a_missing_figure(tmp_path, capsys):
    folder = sample_folder(tmp_path, {1: (CASES / "sample.log").read_text(),
                                      2: (CASES / "sample_missing.log").read_text()})
    with pytest.raises(SystemExit):
        records.main(["mismatch", "--run", str(folder)])
    figures = records.tdcmeas.read_figures(capsys.readouterr().out)
    assert figures["failed_samples"] == 1


def test_summary_fails_beyond_the_limit(tmp_path):
    folder = sample_folder(tmp_path, {1: edited({"range_error_lsb": 2.5})})
    with pytest.raises(SystemExit):
        records.main(["mismatch", "--run", str(folder)])


def test_summary_without_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        records.main(["mismatch", "--run", str(tmp_path)])


def test_mean_counts_known_line():
    # means half a count above K s + theta, as a full dither gives them
    points = [(64.3 * ratio * periods + 0.7 + 0.5, ratio, periods)
              for ratio in (1.004, 1.0, 0.996) for periods in (1, 2)]
    k, theta = records.constants_from_mean_counts(points)
    assert k == pytest.approx(64.3, rel=1e-9)
    assert theta == pytest.approx(0.7, abs=1e-9)


def test_mean_counts_with_periods_swapped_read_another_line():
    points = [(64.3 * ratio * periods + 1.2, ratio, 3 - periods) for ratio in (1.004, 1.0, 0.996) for periods in (1, 2)]
    k, _ = records.constants_from_mean_counts(points)
    assert k < 0


@pytest.mark.parametrize("points", [
    [],
    [(65.2, 1.0, 1)],
    [(65.2, 1.0, 1), (65.0, 1.004, 1), (65.4, 0.996, 1)],
    [(65.2, 1.0, 1), (float("nan"), 1.0, 2)],
    [(65.2, 1.0, 1), (129.6, -1.0, 2)],
])
def test_bad_mean_counts_fail(points):
    with pytest.raises(records.MeasureError):
        records.constants_from_mean_counts(points)


class NoisyCountingModel(CountingModel):
    """CountingModel with Gaussian noise of the given rms, in counts, on every decision."""

    def __init__(self, scales, thetas, noise, seed):
        super().__init__(scales, thetas)
        self.noise = noise
        self.random = np.random.default_rng(seed)

    def count(self, column, code, periods):
        k = self.scales[column] * 64 * 236 / (208 + code)
        return math.ceil(k * periods + self.thetas[column] + self.noise * self.random.standard_normal())


def test_repeated_trim_under_noise():
    law = records.trim_law(ideal_parameters())
    model = NoisyCountingModel((1.047, 1 / 1.047), (0.3, -0.6), 0.4, 7)
    chosen, held, _ = records.production_trim(model, {"start": law, "stop": law}, repeats=64)
    for column, channel in enumerate(records.CHANNELS):
        k_true = model.scales[column] * 64 * 236 / (208 + chosen[channel])
        assert held[channel][0] == pytest.approx(k_true, abs=0.15)
        assert held[channel][1] == pytest.approx(model.thetas[column], abs=0.2)


def test_no_repeats_fail():
    law = records.trim_law(ideal_parameters())
    with pytest.raises(records.MeasureError):
        records.production_trim(CountingModel((1.0, 1.0), (0.0, 0.0)), {"start": law, "stop": law}, repeats=0)
