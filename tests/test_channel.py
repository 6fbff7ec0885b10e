import numpy as np
import pytest

from sikel.channel import Record, figures, read_operating_point
from sikel.waveform import MeasurementError

VDD = 1.2
PULSES = (3e-6, 4e-6, 5e-6, 6e-6)


def record(ready_at=2.45e-6, step=1.5e-3, hits=(3.03e-6, 4.03e-6, 5.03e-6, 6.03e-6)):
    time = np.arange(0, 8e-6, 1e-9)
    pd = np.where(time < 1e-6, VDD, 0.0)
    ready = np.where(time >= ready_at, VDD, 0.0)
    hit = np.zeros_like(time)
    for start in hits:
        hit[(time >= start) & (time < start + 30e-9)] = VDD
    output = np.where(time < ready_at + 0.5e-6, 0.010 + step * np.exp(-(time - ready_at) / 1e-6), 0.010)
    supply = np.where(time < 1e-6, -1e-9, -1.3e-3)
    return Record(time, pd, ready, hit, output, supply)


def test_known_figures():
    values = figures(record(), VDD, PULSES, 0.010)
    assert values["ready_us"] == pytest.approx(1.45, abs=0.002)
    assert values["pd_current_ua"] == pytest.approx(1e-3)
    assert values["power_mw"] == pytest.approx(1.56)
    assert values["baseline_step_mv"] == pytest.approx(1.5, rel=0.03)
    assert values["hits"] == 4 and values["pulses_with_hit"] == 4


def test_step_is_a_magnitude():
    values = figures(record(step=-1.5e-3), VDD, PULSES, 0.010)
    assert values["baseline_step_mv"] == pytest.approx(1.5, rel=0.03)
    assert values["baseline_step_signed_mv"] < 0


def test_extra_and_missing_hits():
    values = figures(record(hits=(3.03e-6, 3.5e-6, 4.03e-6, 5.03e-6, 6.03e-6)), VDD, PULSES, 0.010)
    assert values["hits"] == 5
    values = figures(record(hits=(3.03e-6, 5.03e-6, 6.03e-6)), VDD, PULSES, 0.010)
    assert values["hits"] == 3 and values["pulses_with_hit"] == 3


def test_no_ready_fails():
    with pytest.raises(MeasurementError):
        figures(record(ready_at=9e-6), VDD, PULSES, 0.010)


def test_final_is_the_operating_point_not_the_record_end():
    # a residual at the end of the record must not move the figure
    late = record()
    late.output[late.time > 7.5e-6] += 0.5e-3
    assert figures(late, VDD, PULSES, 0.010)["baseline_step_mv"] == pytest.approx(1.5, rel=0.03)
    assert figures(record(), VDD, PULSES, 0.0115)["baseline_step_mv"] < 0.05


def test_read_operating_point(tmp_path):
    path = tmp_path / "awake.txt"
    path.write_text("v(outp)-v(outn) = -9.834000e-03\n")
    assert read_operating_point(path) == pytest.approx(-9.834e-3)
    path.write_text("v(outp) = 0.77\n")
    with pytest.raises(MeasurementError):
        read_operating_point(path)
    with pytest.raises(MeasurementError):
        read_operating_point(tmp_path / "absent.txt")
