import numpy as np
import pytest

from sikel.waveform import MeasurementError, best_code, gain_deviations, gain_mv_per_ke, pulse, read_columns


def semi_gaussian(time, start, peaking, amplitude, baseline=0.0):
    """CR-RC^4 pulse whose peak lies exactly `peaking` after `start`."""
    shifted = np.clip(time - start, 0, None) / (peaking / 4)
    return baseline + amplitude * (shifted / 4) ** 4 * np.exp(4 - shifted)


def test_known_pulse():
    time = np.arange(0, 600e-9, 0.05e-9)
    value = semi_gaussian(time, 100e-9, 30e-9, 0.2, baseline=-0.01)
    found = pulse(time, value, 100e-9)
    assert found.baseline == pytest.approx(-0.01, abs=1e-6)
    assert found.peak == pytest.approx(0.2, rel=1e-4)
    assert found.peak_time == pytest.approx(130e-9, abs=0.1e-9)
    # from the start of the current, not from the 1 % point, which lies 4 ns later (x = 0.5315)
    assert found.peaking_time == pytest.approx(30e-9, abs=0.1e-9)
    x = 130 / 7.5
    assert found.tail_pct == pytest.approx(100 * (x / 4) ** 4 * np.exp(4 - x), rel=1e-3)


def test_tail_sign_and_magnitude():
    time = np.arange(0, 600e-9, 0.1e-9)
    value = semi_gaussian(time, 100e-9, 30e-9, 0.2)
    undershoot = np.where(time > 200e-9, -0.004, 0.0)
    found = pulse(time, value + undershoot, 100e-9)
    x = 130 / 7.5
    natural = 100 * (x / 4) ** 4 * np.exp(4 - x)
    assert found.tail_signed_pct == pytest.approx(-2.0 + natural, abs=1e-3)
    assert found.tail_pct == pytest.approx(2.0 - natural, abs=1e-3)


def test_best_code_by_magnitude_in_both_orders():
    assert best_code({0: -1.1, 1: 3.0, 7: -11.0}) == 0
    assert best_code({7: -11.0, 1: 3.0, 0: -1.1}) == 0
    assert best_code({2: 4.0, 3: -0.5}) == 3
    assert best_code({3: -0.5, 2: 4.0}) == 3
    with pytest.raises(MeasurementError):
        best_code({})


def test_gain_scale():
    assert gain_mv_per_ke(0.219, 25000) == pytest.approx(8.76)
    with pytest.raises(MeasurementError):
        gain_mv_per_ke(0.2, 0)


def test_no_pulse_fails():
    time = np.arange(0, 600e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        pulse(time, -semi_gaussian(time, 100e-9, 30e-9, 0.2), 100e-9)


def test_short_record_fails():
    time = np.arange(0, 180e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        pulse(time, semi_gaussian(time, 100e-9, 30e-9, 0.2), 100e-9)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v\n" + "".join(f" {n}e-9 {n * 0.5}\n" for n in range(20)))
    time, value = read_columns(good)
    assert value[4] == 2.0 and time[4] == pytest.approx(4e-9)


@pytest.mark.parametrize("text", ["", " time v\n 1 2\n", " time v\n" + " 1 x\n" * 20, " time v\n" + " 1 2 3\n" * 20])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt")


def test_gain_deviations_both_signs_and_orders():
    peaks = {2500: 0.0196, 25000: 0.200, 50000: 0.404}
    deviations = gain_deviations(peaks, 25000)
    assert deviations[2500] == pytest.approx(-2.0)
    assert deviations[50000] == pytest.approx(1.0)
    assert gain_deviations(dict(reversed(list(peaks.items()))), 25000) == pytest.approx(deviations)
    with pytest.raises(MeasurementError):
        gain_deviations({2500: 0.02}, 25000)
