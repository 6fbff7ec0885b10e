import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sikel import model
from sikel.noise import read_raw
from sikel.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches/model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQUENCY = np.logspace(3, 9, 121)
S = 2j * np.pi * FREQUENCY


def linear_channel(**changes):
    """A channel near the design targets with a linear gm3, a constant Tin and a linear postamp."""
    values = dict(follower_gain=1.0, tin=4e-9, tin_per_farad=0.0, r_dc=40e3, ttc=200e-9, tp=15e-9, damping=0.8,
                  postamp_gain=8.0, ta=5e-9, tb=5e-9, delay=0.0,
                  curve=model.Curve(np.linspace(-1, 1, 201), 8.0 * np.linspace(-1, 1, 201)),
                  follower_current=np.array([0.0, 1e-6]), follower_tin=np.array([4e-9, 4e-9]),
                  gm3_input=np.array([-10.0, 10.0]), gm3_current=np.zeros(2))
    values |= changes
    channel = model.Channel(**values)
    if "gm3_current" not in changes:
        channel.gm3_current = channel.gm3 * channel.gm3_input
    return channel


# transfers and pulses

def test_crrc4_peaks_at_four_tau():
    tau, charge, capacitance, start = 5e-9, 1e-13, 1e-12, 100e-9
    time, value = model.waveform(lambda s: charge * tau / (capacitance * (1 + s * tau) ** 5) * np.exp(-s * start),
                                 length=1e-6)
    peak = int(np.argmax(value))
    assert time[peak] - start == pytest.approx(4 * tau, abs=model.STEP)
    # (Q / C) 4^4 e^-4 / 4!
    assert value[peak] == pytest.approx(charge / capacitance * 4 ** 4 * math.exp(-4) / 24, rel=1e-3)


def test_strip_pulse_carries_ten_times_the_electrons():
    assert model.strip_charge(0.0, 2500) == pytest.approx(10 * 2500 * 1.602177e-19, rel=1e-9)
    time, current = model.waveform(lambda s: model.strip_charge(s, 2500), length=4e-6)
    assert np.trapezoid(current, time) == pytest.approx(10 * 2500 * 1.602177e-19, rel=1e-3)
    # N electrons arrive in the first 21 ns
    early = time <= 21e-9
    assert np.trapezoid(current[early], time[early]) == pytest.approx(2500 * 1.602177e-19, rel=0.05)


def test_gm_c_loop_gives_back_the_architecture_numbers():
    channel = linear_channel()
    # Tp^2 = Ttc T3 / K and 2 d Tp = (Ttc + T3) / K with the targets give T3 = 9.8 ns and gm4 Rtc = 7.7
    assert channel.loop_gain - 1 == pytest.approx(7.7, rel=0.02)
    assert channel.t3 == pytest.approx(9.8e-9, rel=0.02)
    assert channel.cf == pytest.approx(channel.t3 * channel.gm3)
    assert channel.gm3 * channel.r_dc * channel.loop_gain == pytest.approx(1.0)


def test_time_model_matches_the_transfer_for_small_pulses():
    channel = linear_channel()
    stepped = channel.pulse(2500)
    linear = channel.linear_pulse(2500)
    assert stepped.peak > 0
    assert stepped.peak == pytest.approx(linear.peak, rel=3e-3)
    assert stepped.peaking_time == pytest.approx(linear.peaking_time, abs=0.2e-9)
    # the architecture's Z(s) peaks near 32 ns from the start of the current
    assert 30e-9 < stepped.peaking_time < 34e-9


def test_pulse_scales_with_charge_and_delay_shifts_it():
    channel = linear_channel()
    small, large = channel.pulse(2500), channel.pulse(25000)
    assert large.peak == pytest.approx(10 * small.peak, rel=1e-3)
    later = linear_channel(delay=3e-9).pulse(2500)
    assert later.peaking_time - small.peaking_time == pytest.approx(3e-9, abs=0.1e-9)
    assert later.peak == pytest.approx(small.peak, rel=1e-3)


def test_saturating_gm3_lifts_the_peak():
    channel = linear_channel()
    limit = 0.1e-6
    channel.gm3_current = np.array([-limit, -limit, limit, limit])
    channel.gm3_input = np.array([-10.0, -limit / channel.gm3, limit / channel.gm3, 10.0])
    assert channel.pulse(2500).peak == pytest.approx(linear_channel().pulse(2500).peak, rel=3e-3)
    assert channel.pulse(25000).peak > 1.05 * linear_channel().pulse(25000).peak


def test_shaper_output_holds_at_its_limit():
    channel = linear_channel()
    free = channel.train(25000, [model.PULSE_START], length=600e-9)[1]
    channel.output_limit = 0.01
    held = channel.train(25000, [model.PULSE_START], length=600e-9)[1]
    time = np.arange(len(held)) * model.STEP
    shaped = channel.shaper_output(time, 25000, [model.PULSE_START])
    assert shaped.max() == pytest.approx(0.01, rel=1e-3)
    assert held.max() < 0.5 * free.max()


def test_postamp_curve_compresses_and_refuses_beyond_its_sweep():
    inputs = np.linspace(-0.1, 0.1, 201)
    channel = linear_channel(curve=model.Curve(inputs, 0.5 * np.tanh(16 * inputs)))
    small, large = channel.pulse(2500), channel.pulse(25000)
    assert large.peak < 9 * small.peak
    with pytest.raises(MeasurementError, match="beyond the DC sweep"):
        channel.pulse(100000)


def test_tin_follows_the_strip_capacitance_and_current():
    channel = linear_channel(tin_per_farad=1e-9 / 1e-12, follower_current=np.array([0.0, 1e-7]),
                             follower_tin=np.array([4e-9, 3e-9]))
    assert channel.tin_at(10e-12) == pytest.approx(9e-9)
    assert channel.tin_at(5e-12, 0.5e-7) == pytest.approx(3.5e-9)
    assert channel.tin_at(5e-12, 1e-6) == pytest.approx(3e-9)


# fits

def test_fits_return_known_blocks():
    weight = np.ones(len(FREQUENCY))
    found = model.fit_follower(FREQUENCY, model.follower(S, 0.98, 4.5e-9), weight)
    assert found.params == pytest.approx((0.98, 4.5e-9), rel=1e-4)
    found = model.fit_shaper(FREQUENCY, model.shaper(S, 40e3, 195e-9, 13.5e-9, 0.7), weight)
    assert found.params == pytest.approx((40e3, 195e-9, 13.5e-9, 0.7), rel=1e-3)
    assert found.error < 1e-4


def test_postamp_poles_come_out_slower_first_in_both_orders():
    weight = np.ones(len(FREQUENCY))
    for first, second in ((6e-9, 2e-9), (2e-9, 6e-9)):
        found = model.fit_postamp(FREQUENCY, model.postamp(S, 4.2, first, second), weight)
        assert found.params == pytest.approx((4.2, 6e-9, 2e-9), rel=1e-3)


def test_excess_phase_becomes_a_delay():
    weight = np.ones(len(FREQUENCY))
    found = model.fit_follower(FREQUENCY, model.follower(S, 1.0, 4e-9) * np.exp(-S * 2e-9), weight)
    assert found.params == pytest.approx((1.0, 4e-9), rel=1e-4)
    assert found.delay == pytest.approx(2e-9, rel=1e-3)


def test_wrong_polarity_fails():
    follower = model.follower(S, 1.0, 4e-9)
    shaped = follower * model.shaper(S, 40e3, 200e-9, 15e-9, 0.8)
    output = shaped * model.postamp(S, 8.0, 5e-9, 5e-9)
    assert model.block_transfers(FREQUENCY, follower, shaped, output)["channel"][0].real > 0
    with pytest.raises(MeasurementError, match="postamp"):
        model.block_transfers(FREQUENCY, follower, shaped, -output)
    with pytest.raises(MeasurementError, match="follower"):
        model.block_transfers(FREQUENCY, -follower, shaped, output)


def test_gm3_curve_from_a_dc_sweep():
    gm3, loop_gain, limit = 2e-6, 10.0, 0.5e-6
    strip = np.linspace(-0.2e-6, 1e-6, 241)
    carried = np.minimum(strip, limit)
    output = carried / (gm3 * loop_gain) + np.where(strip > limit, 0.4, 0.0)
    inputs, currents, top = model.gm3_curve(strip, carried, output, loop_gain, gm3)
    assert np.all(np.diff(inputs) > 0)
    assert np.interp(0.1, inputs, currents) == pytest.approx(gm3 * 0.1, rel=1e-6)
    assert currents.max() == pytest.approx(limit, rel=1e-6)
    assert top == pytest.approx(limit / (gm3 * loop_gain) + 0.4, rel=1e-6)
    unsaturated = strip <= 0.5 * limit
    assert model.gm3_curve(strip[unsaturated], carried[unsaturated], output[unsaturated], loop_gain, gm3)[2] == math.inf
    with pytest.raises(MeasurementError):
        model.gm3_curve(strip, carried, np.zeros(len(strip)), loop_gain, gm3)


def test_peak_error_is_a_magnitude_in_both_orders():
    assert bench.peak_error(0.190, 0.200) == pytest.approx((5.0, -5.0))
    assert bench.peak_error(0.210, 0.200) == pytest.approx((5.0, 5.0))
    with pytest.raises(MeasurementError):
        bench.peak_error(0.2, 0.0)


# noise

def test_white_noise_through_one_pole():
    density, corner = 10e-9, 1e6
    frequency = np.logspace(3, 9, 6001)
    rms = model.band_rms(frequency, density / np.sqrt(1 + (frequency / corner) ** 2))
    expected = density * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1e3 / corner)))
    assert rms == pytest.approx(expected, rel=1e-4)
    # a factor of 2 in the density or a band read as pi/2 f without the low edge would both show
    assert rms == pytest.approx(density * math.sqrt(corner * math.pi / 2), rel=2e-3)
    with pytest.raises(MeasurementError):
        model.band_rms(frequency[frequency < 1e8], np.ones(int((frequency < 1e8).sum())))


def test_front_noise_is_quadratic_in_the_strip_capacitance():
    a, b, c = 1e-26, 2e-15, 3e-3
    powers = np.array([[a + b * cs + c * cs ** 2] * len(FREQUENCY) for cs in (0.0, 5e-12, 20e-12)])
    noise = model.Noise(FREQUENCY, (0.0, 5e-12, 20e-12), powers, np.zeros(len(FREQUENCY)), np.zeros(len(FREQUENCY)))
    assert noise.front_at(FREQUENCY, 10e-12) == pytest.approx(a + b * 10e-12 + c * 100e-24, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.Noise(FREQUENCY, (0.0, 5e-12), powers[:2], powers[0], powers[0])


def test_enc_of_white_output_noise():
    channel = linear_channel()
    quiet = np.full(len(FREQUENCY), 1e-40)
    back = np.full(len(FREQUENCY), (1e-6) ** 2)
    channel.noise = model.Noise(FREQUENCY, (0.0, 5e-12, 20e-12), np.array([quiet] * 3), quiet, back)
    rms = 1e-6 * math.sqrt(1e9 - 1e3)
    assert channel.noise_rms() == pytest.approx(rms, rel=1e-3)
    assert channel.enc() == pytest.approx(rms / (channel.pulse(2500).peak / 2500), rel=1e-3)


# pulse heights and threshold scans

class FixedPulse:
    def __init__(self, volts_per_electron):
        self.volts_per_electron = volts_per_electron

    def pulse(self, electrons):
        class Peak:
            peak = electrons * self.volts_per_electron
        return Peak()


def test_pulse_height_spectrum_mean_and_width():
    heights = model.pulse_heights(FixedPulse(8e-6), (5000, 25000), 20000, 7e-3, seed=1)
    assert np.mean(heights[5000]) == pytest.approx(0.040, abs=3 * 7e-3 / math.sqrt(20000))
    assert np.mean(heights[25000]) == pytest.approx(0.200, abs=3 * 7e-3 / math.sqrt(20000))
    assert np.std(heights[5000]) == pytest.approx(7e-3, rel=0.02)
    again = model.pulse_heights(FixedPulse(8e-6), (5000,), 20000, 7e-3, seed=1)
    assert np.array_equal(again[5000], heights[5000])


def test_scurve_width_is_the_gaussian_sigma():
    generator = np.random.default_rng(3)
    heights = 5000 + 800 * generator.standard_normal(40000)
    thresholds = np.linspace(2000, 8000, 61)
    hits = model.threshold_scan(heights, thresholds)
    assert hits[0] > 0.99 and hits[-1] < 0.01
    assert np.all(np.diff(hits) <= 0)
    mean, width = model.scurve(thresholds, hits)
    assert mean == pytest.approx(5000, abs=15)
    assert width == pytest.approx(800, rel=0.02)
    with pytest.raises(MeasurementError):
        model.scurve(thresholds[:20], hits[:20])


# records

def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model.read_transfers(tmp_path / "ac_code3.txt")
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_transfers(CASES / "model_ac_garbled.txt")
    with pytest.raises(MeasurementError, match="columns"):
        model.read_transfers(CASES / "model_ac_short_row.txt")
    with pytest.raises(MeasurementError, match="no binary section"):
        read_raw(CASES / "model_noise_no_values.raw")
    with pytest.raises(MeasurementError, match="no such file"):
        read_raw(tmp_path / "noise_strip1.raw")


def write_raw(path, vectors, points, plot="Noise Spectral Density Curves", cut=0):
    names = list(vectors)
    header = [f"Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"] + [f"\t{n}\t{name}\tvoltage-density" for n, name in enumerate(names)]
    values = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values[:len(values) - cut])


def test_block_noise_adds_device_spectra(tmp_path):
    points = 20
    preamp, shaper = np.full(points, 3e-9), np.full(points, 4e-9)
    vectors = {"frequency": np.logspace(3, 9, points), "onoise_spectrum": np.full(points, 5e-9),
               "onoise_n.xdut.xpreamp.xmp1.nsg13_lv_pmos": preamp,
               "onoise_n.xdut.xpreamp.xmp1.nsg13_lv_pmos_idid": preamp,
               "onoise_n.xdut.xshaper.x10.nsg13_lv_nmos": shaper}
    write_raw(tmp_path / "good.raw", vectors, points)
    frequency, total, power = model.block_noise(tmp_path / "good.raw")
    assert power["preamp"] == pytest.approx(preamp ** 2)
    assert power["shaper"] == pytest.approx(shaper ** 2)

    write_raw(tmp_path / "short.raw", vectors, points, cut=8)
    with pytest.raises(MeasurementError, match="bytes"):
        model.block_noise(tmp_path / "short.raw")
    write_raw(tmp_path / "integrated.raw", vectors, points, plot="Integrated Noise")
    with pytest.raises(MeasurementError, match="not the spectra"):
        model.block_noise(tmp_path / "integrated.raw")
    vectors["onoise_spectrum"] = np.full(points, 7e-9)
    write_raw(tmp_path / "unbalanced.raw", vectors, points)
    with pytest.raises(MeasurementError, match="add up"):
        model.block_noise(tmp_path / "unbalanced.raw")


def test_curve_needs_both_sides_of_the_operating_point():
    with pytest.raises(MeasurementError):
        model.Curve(np.linspace(0, 0.4, 50), np.linspace(0, 1, 50))
    with pytest.raises(MeasurementError):
        model.Curve(np.linspace(0.4, -0.4, 50), np.linspace(1, -1, 50))


def test_noise_record_on_other_frequencies_fails(tmp_path):
    path = tmp_path / "noise_code3.txt"
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.6e} 1e-08\n" for f in FREQUENCY[::2]))
    with pytest.raises(MeasurementError, match="other frequencies"):
        bench.output_noise(path, FREQUENCY)
    path.write_text(" frequency onoise_spectrum\n" + "".join(f" {f:.6e} 1e-08\n" for f in FREQUENCY))
    assert bench.output_noise(path, FREQUENCY) == pytest.approx(np.full(len(FREQUENCY), 1e-16))


def test_model_chain_cuts_the_follower_and_the_postamp():
    channel = (Path(__file__).parent.parent / "netlist/sikel_strip.spice").read_text()
    cells = (".subckt preamp IN INSENSE OUT VREF IB EN ENB RUN RUNB VDD VSS\n.ends preamp\n"
             ".subckt postamp INP INN OUTP OUTN IB EN ENB VDD VSS\n.ends postamp\n")
    chain = bench.model_chain(channel, cells)
    lines = {line.split()[0]: line.split() for line in chain.split("\n") if line.strip()}
    assert lines["xpreamp"][3] == "FOLLOWER"
    assert lines["xpostamp"][1] == "POSTIN"
    assert lines["xshaper"][1] == "VG"
    assert lines[".subckt"][-4:] == ["FOLLOWER", "POSTIN", "SHOUT", "SHREF"]
    with pytest.raises(MeasurementError):
        bench.model_chain(channel, cells.replace("postamp", "other"))
