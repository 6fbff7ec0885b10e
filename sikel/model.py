"""Model of the channel: Z(s) fitted to block AC runs, the follower, gm3 and postamp at large signal, and
the blocks' noise."""

import dataclasses
import math
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, signal, special

from .noise import block_of, read_spectra
from .waveform import MeasurementError, pulse, read_columns

ELECTRON = 1.602177e-19
# a pulse of N electrons carries 10 N electrons in all, N of them in its first 21 ns
CHARGE_PER_ELECTRON = 10 * ELECTRON
STRIP_TAU = 200e-9
STRIP_RISE = 1e-9
STRIP_C = 5e-12

NOISE_BAND = (1e3, 1e9)
SMALL = 2500
TAIL_DELAY = 100e-9
PULSE_START = 100e-9
STEP = 0.05e-9
RECORD = 5e-6

BLOCKS = ("protection", "preamp", "shaper", "postamp", "discriminator", "bias")
BACK_BLOCKS = ("postamp", "discriminator")


# transfers, s in rad/s

def strip_charge(s, electrons):
    """Laplace transform of the strip current i(t) = Q/(200 ns - 1 ns) (exp(-t/200 ns) - exp(-t/1 ns))."""
    return CHARGE_PER_ELECTRON * electrons / ((1 + s * STRIP_TAU) * (1 + s * STRIP_RISE))


def follower(s, gain, tin):
    return gain / (1 + s * tin)


def shaper(s, r_dc, ttc, tp, damping):
    return r_dc * (1 + s * ttc) / (s * s * tp * tp + 2 * damping * tp * s + 1)


def postamp(s, gain, ta, tb):
    return gain / ((1 + s * ta) * (1 + s * tb))


# time records

def waveform(spectrum, step=STEP, length=RECORD):
    """(time, samples) of the signal whose Fourier transform is spectrum(s); periodic in length."""
    count = int(round(length / step))
    s = 2j * np.pi * np.fft.rfftfreq(count, step)
    return np.arange(count) * step, np.fft.irfft(spectrum(s), count) / step


# noise

def band_rms(frequency, density, band=NOISE_BAND):
    """rms of a one-sided density (per rtHz) over band, trapezoid on the given points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise density needs at least 10 rising frequency points")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise MeasurementError(f"the density spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the whole band")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    return math.sqrt(float(np.trapezoid(density[inside] ** 2, frequency[inside])))


def log_grid(band=NOISE_BAND, per_decade=200):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * per_decade)) + 1)


def log_interp(x, xs, ys):
    """Log-log interpolation of a positive spectrum."""
    return np.exp(np.interp(np.log(x), np.log(xs), np.log(np.maximum(ys, 1e-300))))


@dataclasses.dataclass
class Noise:
    """Each block's noise where it enters the model, on the .noise runs' frequency points.

    front: strip-referred current density squared (A^2/Hz) at each of three strip capacitances, which a + b C
    + c C^2 passes through exactly; shaper: density squared at the shaper's output (V^2/Hz); back: at the
    channel's output (V^2/Hz).
    """
    frequency: np.ndarray
    strip_cs: tuple
    front: np.ndarray
    shaper: np.ndarray
    back: np.ndarray

    def __post_init__(self):
        if len(self.strip_cs) != 3 or len(set(self.strip_cs)) != 3 or len(self.front) != 3:
            raise MeasurementError("the front end's noise needs runs at three different strip capacitances")

    def front_at(self, frequency, strip_c):
        powers = np.array([log_interp(frequency, self.frequency, power) for power in self.front])
        a, b, c = np.linalg.solve(np.vander(np.asarray(self.strip_cs, float), 3, increasing=True), powers)
        power = a + b * strip_c + c * strip_c ** 2
        if np.any(power < 0):
            raise MeasurementError(f"the front end's noise comes out negative at {strip_c * 1e12:g} pF")
        return power


# fits of the block transfers

def fit_weight(frequency, total, output_noise):
    """Weight of each frequency point in the fits: the pulse's energy at the output and the output noise power
    there, each as a share of its own total, counted equally.

    The forms leave out poles above the signal band. Fitted to the pulse alone they would keep the peak
    and overstate the noise above 30 MHz by half, fitted to the noise alone they would lose the peak, so
    both are weighed.
    """
    frequency = np.asarray(frequency, float)
    band = np.gradient(frequency)
    energy = np.abs(total * strip_charge(2j * np.pi * frequency, 1)) ** 2 * band
    power = np.asarray(output_noise, float) * band
    if not (np.all(np.isfinite(power)) and power.sum() > 0):
        raise MeasurementError("the output noise for the fit weights is empty or not finite")
    weight = np.sqrt(energy / energy.sum() + power / power.sum())
    return weight / weight.max()


@dataclasses.dataclass
class Fit:
    params: tuple
    delay: float  # excess phase of the measured block as a delay
    error: float  # weighted rms of log |form / measured|


def fit_magnitude(form, guess, frequency, measured, weight):
    """Positive parameters of form(s, *params) that match |measured| under weight, and the excess delay.

    The poles that the form leaves out lag the phase through the band. Matching the phase as well would
    pull the in-band magnitude, and so the peak, by several percent, so the magnitude is fitted and the
    phase left over is taken as a delay.
    """
    s = 2j * np.pi * np.asarray(frequency, float)
    measured = np.asarray(measured, complex)
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise MeasurementError("a measured transfer is zero or not finite")

    def residual(logs):
        return weight * np.log(np.abs(form(s, *np.exp(logs))) / np.abs(measured))

    found = optimize.least_squares(residual, np.log(guess), x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise MeasurementError(f"the fit to {form.__name__} did not converge: {found.message}")
    params = tuple(float(value) for value in np.exp(found.x))
    error = float(np.sqrt(np.sum(found.fun ** 2) / np.sum(weight ** 2)))
    lag = np.unwrap(np.angle(form(s, *params) / measured))
    omega = 2 * np.pi * np.asarray(frequency, float)
    delay = float(np.sum(weight ** 2 * omega * lag) / np.sum(weight ** 2 * omega ** 2))
    return Fit(params, delay, error)


def corner_frequency(frequency, magnitude, fraction):
    """First frequency at which magnitude falls to fraction of its first point."""
    below = np.nonzero(magnitude <= fraction * magnitude[0])[0]
    if not len(below) or below[0] == 0:
        raise MeasurementError("the transfer never falls below its low-frequency value")
    k = below[0]
    return float(np.exp(np.interp(np.log(fraction * magnitude[0]), np.log(magnitude[[k, k - 1]]),
                                  np.log(frequency[[k, k - 1]]))))


def fit_follower(frequency, measured, weight):
    magnitude = np.abs(measured)
    tin = 1 / (2 * np.pi * corner_frequency(frequency, magnitude, 1 / math.sqrt(2)))
    return fit_magnitude(follower, (magnitude[0], tin), frequency, measured, weight)


def fit_shaper(frequency, measured, weight):
    magnitude = np.abs(measured)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasurementError("the shaper's transfer has no resonance inside the AC sweep")
    tp = 1 / (2 * np.pi * frequency[peak])
    # near 1/Tp the zero gives s Ttc and the poles 2 d, so the rise above R_dc is Ttc / (2 d Tp)
    damping = 1 / math.sqrt(2)
    ttc = 2 * damping * tp * magnitude[peak] / magnitude[0]
    return fit_magnitude(shaper, (magnitude[0], ttc, tp, damping), frequency, measured, weight)


def fit_postamp(frequency, measured, weight):
    magnitude = np.abs(measured)
    # two equal poles are 3 dB down at 0.644 of their own frequency
    pole = 0.644 / (2 * np.pi * corner_frequency(frequency, magnitude, 1 / math.sqrt(2)))
    found = fit_magnitude(postamp, (magnitude[0], 1.2 * pole, 0.8 * pole), frequency, measured, weight)
    gain, first, second = found.params
    return Fit((gain, max(first, second), min(first, second)), found.delay, found.error)


def block_transfers(frequency, follower_current, shaper_output, output):
    """Follower, shaper and postamp transfers of one AC run with 1 A of strip current pulled out of PAD.

    follower_current is the current drawn out of the shaper's VG, shaper_output V(SHOUT) - V(SHREF) and output
    V(OUTP) - V(OUTN). Each block must pass a pulse of electrons with the polarity of Z(s).
    """
    blocks = {"follower": follower_current, "shaper": shaper_output / follower_current,
              "postamp": output / shaper_output, "channel": output}
    for name, transfer in blocks.items():
        if transfer[0].real <= 0:
            raise MeasurementError(f"the {name}'s low-frequency transfer is {transfer[0].real:.4g}, not positive")
    return blocks


# the channel

class Curve:
    """The postamp's DC transfer: output change against the change at its input, from the operating point."""

    def __init__(self, change, output):
        change, output = np.asarray(change, float), np.asarray(output, float)
        if len(change) < 10 or np.any(np.diff(change) <= 0) or not change[0] < 0 < change[-1]:
            raise MeasurementError("the DC curve needs rising input points on both sides of the operating point")
        if not np.all(np.isfinite(output)):
            raise MeasurementError("the DC curve has a value that is not finite")
        self.change, self.output = change, output
        self.rest = float(np.interp(0.0, change, output))

    def __call__(self, change):
        if np.min(change) < self.change[0] or np.max(change) > self.change[-1]:
            raise MeasurementError(f"the postamp's input swings from {np.min(change):.4g} to {np.max(change):.4g} V, "
                                   f"beyond the DC sweep's {self.change[0]:.4g} to {self.change[-1]:.4g} V")
        return np.interp(change, self.change, self.output) - self.rest

    def slope(self):
        return float(np.gradient(self.output, self.change)[np.argmin(np.abs(self.change))])


def gm3_curve(strip, current, output, loop_gain, gm3):
    """gm3's current against its input, from a DC sweep of the strip current.

    At DC the gm4 loop holds TC at -(K - 1) times the shaper's output, so gm3 sees K times the output and
    carries the whole current into VG. gm4 is taken as linear over the few mV that the output moves at DC.
    Points past gm3's saturation, where the output jumps, keep its saturated current. The curve is scaled to
    the small-signal gm3 of the AC fit so that both agree for small pulses. Returns gm3's input and current,
    and the highest shaper output if the sweep drove gm3 into saturation (else infinity).
    """
    strip, current, output = (np.asarray(values, float) for values in (strip, current, output))
    if len(strip) < 10 or np.any(np.diff(strip) <= 0) or not strip[0] < 0 < strip[-1]:
        raise MeasurementError("the strip current sweep needs rising points on both sides of zero")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(output))):
        raise MeasurementError("the strip current sweep has a value that is not finite")
    change = output - np.interp(0.0, strip, output)
    carried = current - np.interp(0.0, strip, current)
    kept = [0]
    for index in range(1, len(change)):
        if change[index] > change[kept[-1]]:
            kept.append(index)
    change, carried = change[kept], carried[kept]
    if not (change[0] < 0 < change[-1]) or len(change) < 5:
        raise MeasurementError("the shaper's output does not move both ways in the strip current sweep")
    near = np.argsort(np.abs(change))[:2]
    slope = (carried[near[1]] - carried[near[0]]) / (change[near[1]] - change[near[0]]) / loop_gain
    if slope <= 0:
        raise MeasurementError("gm3 comes out with no positive transconductance in the strip current sweep")
    # once the strip asks for more than gm3 can carry, the output sits at its limit
    limit = float(change[-1]) if strip[-1] > 1.1 * carried.max() else math.inf
    return loop_gain * change, carried * gm3 / slope, limit


@dataclasses.dataclass
class Channel:
    follower_gain: float
    tin: float  # at 5 pF and no signal current
    tin_per_farad: float
    r_dc: float
    ttc: float
    tp: float
    damping: float
    postamp_gain: float
    ta: float  # the postamp's slower pole, placed before its DC curve
    tb: float
    delay: float
    curve: Curve
    follower_current: np.ndarray  # signal currents of the follower's runs, and Tin at each
    follower_tin: np.ndarray
    gm3_input: np.ndarray  # gm3's large-signal curve
    gm3_current: np.ndarray
    output_limit: float = math.inf  # the shaper's output once gm3 saturates
    noise: Noise | None = None

    # the gm-C loop behind Z(s): K = 1 + gm4 Rtc, T3 = Cf / gm3
    @property
    def loop_gain(self):
        spare = 2 * self.damping * self.tp - self.tp ** 2 / self.ttc
        if spare <= 0:
            raise MeasurementError("the shaper's Tp, d and Ttc give no positive gm4 Rtc")
        return self.ttc / spare

    @property
    def t3(self):
        return self.tp ** 2 * self.loop_gain / self.ttc

    @property
    def gm3(self):
        return 1 / (self.r_dc * self.loop_gain)

    @property
    def cf(self):
        return self.t3 * self.gm3

    def tin_at(self, strip_c=STRIP_C, current=0.0):
        at_5pf = np.interp(current, self.follower_current, self.follower_tin)
        return at_5pf * (1 + self.tin_per_farad * (strip_c - STRIP_C) / self.tin)

    def transfer(self, s, strip_c=STRIP_C):
        """Z(s), V(OUTP) - V(OUTN) against the strip current for small pulses, with the blocks' delay."""
        return (follower(s, self.follower_gain, self.tin_at(strip_c))
                * shaper(s, self.r_dc, self.ttc, self.tp, self.damping)
                * postamp(s, self.postamp_gain, self.ta, self.tb) * np.exp(-s * self.delay))

    def shaper_output(self, time, electrons, arrivals, strip_c=STRIP_C):
        """V(SHOUT) - V(SHREF) change: the follower with Tin at its own current, then the gm-C loop with gm3's
        curve, integrated in time.

            Tin(i) di/dt = g i_strip - i
            Cf dv/dt = i - i3(v - v_tc), held at the output limit
            Ttc dv_tc/dt = -(K - 1) v - v_tc
        """
        arrivals = np.sort(np.asarray(arrivals, float))
        charge = CHARGE_PER_ELECTRON * electrons / (STRIP_TAU - STRIP_RISE)
        scale = 1 + self.tin_per_farad * (strip_c - STRIP_C) / self.tin
        gain, cf, ttc, rise = self.follower_gain, self.cf, self.ttc, self.loop_gain - 1

        def slopes(t, state):
            current, output, tail = state
            started = t - arrivals[arrivals <= t]
            strip = charge * np.sum(np.exp(-started / STRIP_TAU) - np.exp(-started / STRIP_RISE))
            tin = scale * np.interp(current, self.follower_current, self.follower_tin)
            carried = np.interp(output - tail, self.gm3_input, self.gm3_current)
            rising = (current - carried) / cf
            if output >= self.output_limit and rising > 0:
                rising = 0.0
            return [(gain * strip - current) / tin, rising, (-rise * output - tail) / ttc]

        bounds = [time[0], *arrivals[(arrivals > time[0]) & (arrivals < time[-1])], time[-1]]
        state, output = np.zeros(3), np.zeros(len(time))
        for start, stop in zip(bounds[:-1], bounds[1:]):
            inside = (time >= start) & ((time < stop) | (stop == time[-1]))
            points = time[inside]
            if not len(points) or points[-1] < stop:
                points = np.append(points, stop)
            solved = integrate.solve_ivp(slopes, (start, stop), state, t_eval=points, max_step=2e-9,
                                         rtol=1e-7, atol=[1e-15, 1e-9, 1e-9])
            if not solved.success:
                raise MeasurementError(f"the front end's integration failed: {solved.message}")
            output[inside] = solved.y[1][:inside.sum()]
            state = solved.y[:, -1]
        return output

    def train(self, electrons, arrivals, strip_c=STRIP_C, length=1e-6):
        """(time, V(OUTP) - V(OUTN) change) for pulses of N electrons starting at arrivals."""
        time = np.arange(int(round(length / STEP)) + 1) * STEP
        shaped = self.shaper_output(time, electrons, arrivals, strip_c)
        delayed = np.interp(time - self.delay, time, shaped, left=0.0)
        return time, first_order(self.curve(first_order(delayed, self.ta)), self.tb)

    def pulse(self, electrons, strip_c=STRIP_C):
        """Peak above the baseline, peaking time from the start of the current, and tail of one pulse."""
        time, output = self.train(electrons, [PULSE_START], strip_c, length=PULSE_START + 500e-9)
        return pulse(time, output, PULSE_START, tail_delay=TAIL_DELAY)

    def linear_pulse(self, electrons, strip_c=STRIP_C):
        """The same pulse through Z(s) alone."""
        time, output = waveform(lambda s: self.transfer(s, strip_c) * strip_charge(s, electrons)
                                * np.exp(-s * PULSE_START))
        return pulse(time, output, PULSE_START, tail_delay=TAIL_DELAY)

    def volts_per_electron(self, strip_c=STRIP_C):
        return self.pulse(SMALL, strip_c).peak / SMALL

    def output_noise(self, frequency, strip_c=STRIP_C):
        """Density squared of V(OUTP) - V(OUTN) in V^2/Hz."""
        if self.noise is None:
            raise MeasurementError("the model has no noise spectra")
        s = 2j * np.pi * frequency
        noise = self.noise
        return (np.abs(self.transfer(s, strip_c)) ** 2 * noise.front_at(frequency, strip_c)
                + np.abs(postamp(s, self.postamp_gain, self.ta, self.tb)) ** 2
                * log_interp(frequency, noise.frequency, noise.shaper)
                + log_interp(frequency, noise.frequency, noise.back))

    def noise_rms(self, strip_c=STRIP_C):
        frequency = log_grid()
        return band_rms(frequency, np.sqrt(self.output_noise(frequency, strip_c)))

    def enc(self, strip_c=STRIP_C):
        return self.noise_rms(strip_c) / self.volts_per_electron(strip_c)


def first_order(samples, tau, step=STEP):
    """samples through 1 / (1 + s tau), starting from rest."""
    decay = math.exp(-step / tau)
    return signal.lfilter([1 - decay], [1, -decay], samples)


def fit_channel(frequency, blocks, output_noise, curve, sweep, followers=None, noise=None):
    """Channel from the block runs.

    blocks: {strip C: block_transfers of the AC run at that C, no signal current}; output_noise: density
    squared at the output of the 5 pF run; curve: the postamp's DC Curve; sweep: (strip current, current
    into VG, shaper output) of a DC sweep of the strip current; followers: {signal current: block_transfers
    at 5 pF with that DC strip current}. The follower's Tin is taken as linear in the strip capacitance
    through the runs' fits, as C_IN / (A gm_cg) is.
    """
    if STRIP_C not in blocks:
        raise MeasurementError("no AC run with the 5 pF strip")
    weight = fit_weight(frequency, blocks[STRIP_C]["channel"], output_noise)
    fits = {"shaper": fit_shaper(frequency, blocks[STRIP_C]["shaper"], weight),
            "postamp": fit_postamp(frequency, blocks[STRIP_C]["postamp"], weight)}
    by_c = {strip_c: fit_follower(frequency, block["follower"], weight) for strip_c, block in blocks.items()}
    fits["follower"] = by_c[STRIP_C]
    gain, tin = fits["follower"].params
    slope = 0.0
    if len(by_c) > 1:
        strip_cs = sorted(by_c)
        slope = float(np.polyfit(strip_cs, [by_c[c].params[1] for c in strip_cs], 1)[0])
    by_current = {0.0: fits["follower"]}
    for current, block in (followers or {}).items():
        by_current[current] = fit_follower(frequency, block["follower"], weight)
    currents = np.array(sorted(by_current))
    channel = Channel(gain, tin, slope, *fits["shaper"].params, *fits["postamp"].params,
                      delay=sum(fit.delay for fit in fits.values()), curve=curve,
                      follower_current=currents, follower_tin=np.array([by_current[i].params[1] for i in currents]),
                      gm3_input=np.zeros(2), gm3_current=np.zeros(2), noise=noise)
    channel.gm3_input, channel.gm3_current, channel.output_limit = gm3_curve(*sweep, channel.loop_gain, channel.gm3)
    return channel, fits


# readers of the block runs

def read_transfers(path, count=3):
    """(frequency, [complex vectors]) of an ngspice wrdata file of an AC run (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    columns = read_columns(path, columns=1 + 2 * count)
    frequency = columns[0]
    if len(frequency) < 20:
        raise MeasurementError(f"{path}: {len(frequency)} rows, too few for a transfer")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequencies do not rise from above zero")
    return frequency, [columns[1 + 2 * n] + 1j * columns[2 + 2 * n] for n in range(count)]


def block_noise(path, blocks=BLOCKS):
    """(frequency, total, {block: density squared}) of the output from a .noise run's spectra."""
    frequency, total, devices = read_spectra(path)
    power = dict.fromkeys([*blocks, "bench"], 0.0)
    for device, density in devices.items():
        power[block_of(device, blocks)] = power[block_of(device, blocks)] + density ** 2
    return frequency, total, power


def noise_spectra(frequency, blocks_by_c, spectra, blocks=BLOCKS):
    """Noise of the model from .noise runs at three strip capacitances.

    blocks_by_c: {strip C: block_transfers of the AC run at that C}; spectra: {strip C: {block: output density
    squared}}, on the same frequencies. Every block in front of the shaper, the bias and the bench's own
    sources are referred to the strip as a current, the shaper's devices to its output.
    """
    front_blocks = [block for block in (*blocks, "bench") if block != "shaper" and block not in BACK_BLOCKS]
    strip_cs = tuple(sorted(spectra))
    if STRIP_C not in spectra:
        raise MeasurementError("no .noise run with the 5 pF strip")
    front = [sum(spectra[c][block] for block in front_blocks) / np.abs(blocks_by_c[c]["channel"]) ** 2
             for c in strip_cs]
    shaper_noise = spectra[STRIP_C]["shaper"] / np.abs(blocks_by_c[STRIP_C]["postamp"]) ** 2
    back = sum(spectra[STRIP_C][block] for block in BACK_BLOCKS)
    return Noise(np.asarray(frequency, float), strip_cs, np.array(front), shaper_noise, back)


# pulse-height spectra and threshold scans

def pulse_heights(channel, charges, count, rms, seed=1):
    """{electrons: peak amplitudes with Gaussian noise of rms volts}, fixed seed."""
    generator = np.random.default_rng(seed)
    return {electrons: channel.pulse(electrons).peak + rms * generator.standard_normal(count) for electrons in charges}


def threshold_scan(heights, thresholds):
    """Hit probability at each threshold: the share of amplitudes above it."""
    heights = np.asarray(heights, float)
    if not len(heights):
        raise MeasurementError("a threshold scan needs amplitudes")
    return np.array([np.mean(heights > threshold) for threshold in thresholds])


def scurve(thresholds, probabilities):
    """(50 % point, width) of an S-curve, fitted with 0.5 erfc((t - mean) / (width sqrt 2))."""
    thresholds, probabilities = np.asarray(thresholds, float), np.asarray(probabilities, float)
    if len(thresholds) < 5 or not (probabilities.max() > 0.9 and probabilities.min() < 0.1):
        raise MeasurementError("the threshold scan does not cover the S-curve from high to low")
    guess_mean = float(np.interp(0.5, probabilities[::-1], thresholds[::-1]))
    guess_width = max(float(np.interp(0.16, probabilities[::-1], thresholds[::-1])) - guess_mean,
                      float(np.diff(thresholds).mean()))

    def model(threshold, mean, width):
        return 0.5 * special.erfc((threshold - mean) / (width * math.sqrt(2)))

    try:
        (mean, width), _ = optimize.curve_fit(model, thresholds, probabilities, p0=(guess_mean, guess_width))
    except RuntimeError as error:
        raise MeasurementError(f"the S-curve fit failed: {error}") from None
    return float(mean), abs(float(width))
