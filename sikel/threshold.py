"""Threshold setting, noise sizing and hit counting of the threshold bench."""

import math

import numpy as np

from .waveform import MeasurementError


def band_power(frequency, magnitude):
    """Integral of |H|^2 over frequency (trapezoid on the given points)."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a transfer needs at least 10 rising frequency points")
    return float(np.trapezoid(magnitude ** 2, frequency))


def white_sigma(rms, transfer_power, step):
    """Standard deviation of a held random sequence (step s) whose white density gives rms at the output.

    One-sided density of such a sequence is 2 sigma^2 step at low frequency.
    """
    if transfer_power <= 0 or step <= 0 or rms < 0:
        raise MeasurementError("noise sizing needs a positive transfer and step")
    density = rms / math.sqrt(transfer_power)
    return density / math.sqrt(2 * step)


def edges(time, value, level):
    """(rising, falling) edge times of a logic waveform."""
    above = np.asarray(value) >= level
    change = np.nonzero(above[1:] != above[:-1])[0] + 1
    rising = [float(time[k]) for k in change if above[k]]
    falling = [float(time[k]) for k in change if not above[k]]
    return rising, falling


def missed_pulses(time, hit, level, pulse_times, window):
    """Pulses with no rising HIT edge within window of their start, or with HIT already high at the start."""
    rising, _ = edges(time, hit, level)
    missed = 0
    for start in pulse_times:
        high_before = np.interp(start, time, hit) >= level
        if high_before or not any(start <= edge <= start + window for edge in rising):
            missed += 1
    return missed


def baseline_toggles(time, hit, level, start, stop):
    """HIT edges between start and stop, plus one if HIT is high when the span begins (a stuck output)."""
    if stop <= start or stop > time[-1] or start < time[0]:
        raise MeasurementError("the quiet span lies outside the record")
    rising, falling = edges(time, hit, level)
    count = sum(start <= edge <= stop for edge in rising + falling)
    return count + int(np.interp(start, time, hit) >= level)
