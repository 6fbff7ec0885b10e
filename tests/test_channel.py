import numpy as np
import pytest

from sikel.channel import Record, figures
from sikel.waveform import MeasurementError

VDD = 1.2
PULSES = (3e-6, 3.5e-6, 4e-6, 4.5e-6)
FINAL = (7.4e-6, 8e-6)


def record(ready_at=2.45e-6, step=1.5e-3, hits=(3.03e-6, 3.53e-6, 4.03e-6, 4.53e-6), final=0.010):
    time = np.arange(0, 8e-6, 1e-9)
    pd = np.where(time < 1e-6, VDD, 0.0)
    ready = np.where(time >= ready_at, VDD, 0.0)
    hit = np.zeros_like(time)
    for start in hits:
        hit[(time >= start) & (time < start + 30e-9)] = VDD
    settling = np.where(time >= ready_at, np.exp(-np.clip(time - ready_at, 0, None) / 0.3e-6), 1.0)
    output = final + step * settling
    supply = np.where(time < 1e-6, -1e-9, -1.3e-3)
    return Record(time, pd, ready, hit, output, supply)


def test_known_figures():
    values = figures(record(), VDD, PULSES, FINAL)
    assert values["ready_us"] == pytest.approx(1.45, abs=0.002)
    assert values["pd_current_ua"] == pytest.approx(1e-3)
    assert values["power_mw"] == pytest.approx(1.56)
    assert values["baseline_step_mv"] == pytest.approx(1.5, rel=0.05)
    assert values["hits"] == 4 and values["pulses_with_hit"] == 4


def test_step_is_a_magnitude():
    values = figures(record(step=-1.5e-3), VDD, PULSES, FINAL)
    assert values["baseline_step_mv"] == pytest.approx(1.5, rel=0.05)
    assert values["baseline_step_signed_mv"] < 0


def test_extra_and_missing_hits():
    values = figures(record(hits=(3.03e-6, 3.3e-6, 3.53e-6, 4.03e-6, 4.53e-6)), VDD, PULSES, FINAL)
    assert values["hits"] == 5
    values = figures(record(hits=(3.03e-6, 4.03e-6, 4.53e-6)), VDD, PULSES, FINAL)
    assert values["hits"] == 3 and values["pulses_with_hit"] == 3


def test_no_ready_fails():
    with pytest.raises(MeasurementError):
        figures(record(ready_at=9e-6), VDD, PULSES, FINAL)


def test_final_is_the_quiet_window():
    # the final baseline is the mean of the late window, so a shift there moves the figure by as much
    late = record()
    late.output[late.time >= FINAL[0]] += 0.5e-3
    assert figures(late, VDD, PULSES, FINAL)["baseline_step_mv"] == pytest.approx(1.0, rel=0.05)
    assert figures(record(step=0.0), VDD, PULSES, FINAL)["baseline_step_mv"] < 0.01


def test_window_too_close_to_the_pulses_fails():
    with pytest.raises(MeasurementError):
        figures(record(), VDD, PULSES, (5e-6, 8e-6))
