"""Long records of the model at one corner: linearity, ENC against the strip capacitance, pile-up at 1 and
2 MHz, pulse-height spectra and a threshold scan at 5,000 electrons. Recorded in doc/model_records.md."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel import model  # noqa: E402
from sikel.spice import report  # noqa: E402
from sikel.waveform import MeasurementError, gain_deviations, window_mean  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).with_name("model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

REFERENCE = 25000
LINEARITY = (2500, 5000, 10000, 25000, 50000, 75000, 100000)
STRIP_CS = (0, 2.5e-12, 5e-12, 7.5e-12, 10e-12, 15e-12, 20e-12)
RATES = (1e6, 2e6)
TRAIN = 10e-6
HEIGHTS = (2500, 5000, 10000, 25000)
SCAN = 5000
COUNT = 20000
SEED = 1


def name_of(strip_c):
    return f"{strip_c * 1e12:g}".replace(".", "p") + "pf"


def pile_up(channel, rate):
    """Baseline before the last pulse of a regular train, its peak above the quiet baseline and its height."""
    period = 1 / rate
    arrivals = np.arange(model.PULSE_START, TRAIN - 2 * period, period)
    time, output = channel.train(REFERENCE, arrivals, length=TRAIN)
    last = arrivals[-1]
    baseline = window_mean(time, output, last - 30e-9, last - 1e-9)
    after = (time >= last) & (time <= last + min(period, 300e-9))
    peak = float(output[after].max())
    return baseline, peak, peak - baseline


def measure(folder):
    figures, lines, failures = {}, [], []
    code, channel, fits, _ = bench.build(folder)
    figures["trim_code"] = code
    figures |= bench.parameters(channel, fits)

    peaks = {}
    for electrons in LINEARITY:
        try:
            peaks[electrons] = channel.pulse(electrons).peak
        except MeasurementError as error:
            failures.append(f"linearity at {electrons} electrons: {error}")
    figures |= {f"model_peak_mv_{electrons}": peak * 1e3 for electrons, peak in peaks.items()}
    deviations = gain_deviations(peaks, REFERENCE)
    figures |= {f"model_gain_deviation_pct_{electrons}": value for electrons, value in deviations.items()}

    for strip_c in STRIP_CS:
        figures[f"model_enc_e_{name_of(strip_c)}"] = channel.enc(strip_c)

    single = channel.pulse(REFERENCE).peak
    figures["model_single_peak_mv"] = single * 1e3
    for rate in RATES:
        label = f"{rate / 1e6:g}mhz"
        try:
            baseline, peak, height = pile_up(channel, rate)
        except MeasurementError as error:
            failures.append(f"pile-up at {label}: {error}")
            continue
        figures[f"model_baseline_mv_{label}"] = baseline * 1e3
        figures[f"model_peak_mv_{label}"] = peak * 1e3
        figures[f"model_height_mv_{label}"] = height * 1e3

    rms = channel.noise_rms()
    per_electron = channel.volts_per_electron()
    heights = model.pulse_heights(channel, HEIGHTS, COUNT, rms, SEED)
    for electrons, values in heights.items():
        figures[f"model_height_mean_mv_{electrons}"] = float(np.mean(values)) * 1e3
        figures[f"model_height_rms_mv_{electrons}"] = float(np.std(values)) * 1e3

    enc = rms / per_electron
    thresholds = SCAN + enc * np.linspace(-4, 4, 41)
    hits = model.threshold_scan(heights[SCAN] / per_electron, thresholds)
    mean, width = model.scurve(thresholds, hits)
    figures |= {"model_enc_e": enc, "model_scan_mean_e": mean, "model_scan_width_e": width}
    lines += [f"scan {threshold:.0f} e: {hit:.4f}" for threshold, hit in zip(thresholds, hits)]

    lines += [f"error: {failure}" for failure in failures]
    return figures, lines, failures


if __name__ == "__main__":
    outcome = {}

    def recorded(folder):
        figures, lines, outcome["failures"] = measure(folder)
        return figures, lines

    status = report("model_records", recorded)
    sys.exit(status or (1 if outcome.get("failures") else 0))
