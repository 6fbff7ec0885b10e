import numpy as np
import pytest

from sikel.threshold import band_power, baseline_toggles, edges, missed_pulses, white_sigma
from sikel.waveform import MeasurementError


def square(time, spans):
    return np.array([1.2 if any(a <= t < b for a, b in spans) else 0.0 for t in time])


TIME = np.arange(0, 8e-6, 1e-9)


def test_edges_order():
    rising, falling = edges(TIME, square(TIME, [(1e-6, 2e-6)]), 0.6)
    assert rising == [pytest.approx(1e-6)] and falling == [pytest.approx(2e-6)]


def test_missed_pulses():
    pulses = (0.3e-6, 0.9e-6, 1.5e-6, 2.1e-6)
    hit = square(TIME, [(0.33e-6, 0.36e-6), (0.93e-6, 0.96e-6), (2.13e-6, 2.16e-6)])
    assert missed_pulses(TIME, hit, 0.6, pulses, 200e-9) == 1


def test_stuck_high_counts_as_miss_and_toggle():
    hit = np.full_like(TIME, 1.2)
    assert missed_pulses(TIME, hit, 0.6, (0.3e-6, 0.9e-6), 200e-9) == 2
    assert baseline_toggles(TIME, hit, 0.6, 2.8e-6, 7.8e-6) == 1


def test_toggles_count_both_edges():
    hit = square(TIME, [(3e-6, 3.1e-6), (5e-6, 5.05e-6)])
    assert baseline_toggles(TIME, hit, 0.6, 2.8e-6, 7.8e-6) == 4
    assert baseline_toggles(TIME, np.zeros_like(TIME), 0.6, 2.8e-6, 7.8e-6) == 0


def test_quiet_span_outside_record_fails():
    with pytest.raises(MeasurementError):
        baseline_toggles(TIME, np.zeros_like(TIME), 0.6, 2.8e-6, 9e-6)


def test_band_power_and_sigma():
    frequency = np.linspace(1e3, 1e8, 1000)
    flat = np.where(frequency <= 5e7, 2.0, 0.0)
    assert band_power(frequency, flat) == pytest.approx(4 * 5e7, rel=1e-3)
    # 1 mV rms through |H| = 1 over 1 MHz needs 1 uV/rtHz, so sigma = 1e-6 / sqrt(2 * 0.5 ns)
    assert white_sigma(1e-3, 1e6, 0.5e-9) == pytest.approx(1e-6 / np.sqrt(1e-9))
    with pytest.raises(MeasurementError):
        white_sigma(1e-3, 0.0, 0.5e-9)
    with pytest.raises(MeasurementError):
        band_power(frequency[:5], flat[:5])
