"""Pulse figures from a sampled waveform, as the benches define them."""

import dataclasses
import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """The record can't give the figure asked for."""


def read_columns(path, columns=2):
    """Time and value columns of an ngspice wrdata file (with wr_singlescale and wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasurementError(f"{path}: {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return tuple(data[:, n] for n in range(columns))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than 3 samples between {start:g} and {stop:g} s")
    return float(np.mean(value[inside]))


def crossing(time, value, level, start, rising=True):
    """First time after start at which value crosses level in the given direction, interpolated."""
    index = np.searchsorted(time, start)
    above = value[index:] >= level if rising else value[index:] <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if above[0]:
        return float(time[index])
    if not len(hits):
        return None
    k = index + hits[0]
    t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


@dataclasses.dataclass
class Pulse:
    baseline: float
    peak: float  # above the baseline
    peak_time: float
    start_time: float  # start of the strip current
    tail_signed_pct: float

    @property
    def peaking_time(self):
        return self.peak_time - self.start_time

    @property
    def tail_pct(self):
        return abs(self.tail_signed_pct)


def pulse(time, value, pulse_start, baseline_span=30e-9, tail_delay=100e-9):
    """Baseline, peak and tail of a positive pulse whose strip current starts at pulse_start.

    The peaking time runs from the start of the current, not from the output's first rise, which lags
    it by several ns.
    """
    baseline = window_mean(time, value, pulse_start - baseline_span, pulse_start - 1e-9)
    after = time >= pulse_start
    if not after.any():
        raise MeasurementError("the record ends before the pulse")
    excursion = value - baseline
    index = np.nonzero(after)[0][0] + int(np.argmax(excursion[after]))
    peak, peak_time = float(excursion[index]), float(time[index])
    if peak <= 0:
        raise MeasurementError("no positive pulse above the baseline")
    tail_time = peak_time + tail_delay
    if tail_time > time[-1]:
        raise MeasurementError(f"the record ends before {tail_time:g} s, {tail_delay:g} s after the peak")
    tail = float(np.interp(tail_time, time, excursion))
    return Pulse(baseline, peak, peak_time, pulse_start, 100.0 * tail / peak)


def best_code(tails):
    """The trim code whose tail has the smallest magnitude; {code: signed tail}. Ties go to the lower code."""
    if not tails:
        raise MeasurementError("no trim code was measured")
    return min(sorted(tails), key=lambda code: abs(tails[code]))


def gain_mv_per_ke(peak_volts, electrons):
    if electrons <= 0 or not math.isfinite(peak_volts):
        raise MeasurementError("a gain needs a finite peak and a positive charge")
    return 1e3 * peak_volts / (electrons / 1e3)


def gain_deviations(peaks, reference):
    """{electrons: percent} of each pulse's gain against the gain at `reference` electrons; {electrons: peak}."""
    if reference not in peaks or peaks[reference] <= 0:
        raise MeasurementError(f"no positive peak at the reference charge of {reference} electrons")
    gain = peaks[reference] / reference
    return {electrons: 100.0 * (peak / electrons / gain - 1) for electrons, peak in peaks.items() if electrons != reference}
