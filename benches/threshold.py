"""Threshold bench: baseline and gain, a .noise split into series and parallel parts, then four
10,000-electron pulses and 5 us of baseline with seeded noise injected at the strip."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.noise import read_summary, block_of  # noqa: E402
from sikel.threshold import band_power, baseline_toggles, missed_pulses, white_sigma  # noqa: E402
from sikel.spice import main, run_deck  # noqa: E402
from sikel.waveform import pulse, read_columns  # noqa: E402

ELECTRONS = 10000
THRESHOLD_ELECTRONS = 5000
FIRST_PULSE = 300e-9
PULSES = (300e-9, 900e-9, 1.5e-6, 2.1e-6)
QUIET = (2.8e-6, 7.8e-6)
RECORD = 7.9e-6
NOISE_STEP = 2e-9
HIT_WINDOW = 200e-9
BLOCKS = ("protection", "preamp", "shaper", "postamp", "discriminator", "bias")
# Noise that enters as a voltage in series with the strip; every other device counts as parallel.
SERIES_BLOCKS = ("protection", "bias")
# the follower's bias sources and the overload catcher inject current at IN and OUT
PREAMP_PARALLEL = ("xmpfs", "xrpfs", "xmnfs", "xrnfs", "xmnk")

FIRST = """\
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) istrip1 dec 20 1k 1g 1
print all > noise.txt
reset
save v(outp) v(outn) v(vthref)
* the step is held to 50 ps: one mismatch sample at slow_cold stopped at 4 ns with a time step too small
tran 0.1n 700n 0 0.05n
wrdata pulse.txt v(outp)-v(outn) v(vthref)
alterparam stripac=0
alterparam seriesac=1
reset
ac dec 20 1k 1g
wrdata series_ac.txt mag(v(outp,outn))
alterparam seriesac=0
alterparam parallelac=1
reset
ac dec 20 1k 1g
wrdata parallel_ac.txt mag(v(outp,outn))
.endc
"""

SECOND = f"""\
.control
set wr_singlescale
set wr_vecnames
save v(hit) v(outp) v(outn)
tran 1n {RECORD * 1e9:g}n
wrdata hits.txt v(hit) v(outp)-v(outn)
.endc
"""


def is_series(device):
    block = block_of(device, BLOCKS)
    if block in SERIES_BLOCKS:
        return True
    return block == "preamp" and not any(part in device.lower().split(".") for part in PREAMP_PARALLEL)


def measure(folder):
    run_deck(folder, "setting", ["threshold_core.inc"], {"pulse1": f"{FIRST_PULSE}"}, FIRST)
    time, output, vthref = read_columns(folder / "pulse.txt", columns=3)
    first = pulse(time, output, FIRST_PULSE)
    volts_per_electron = first.peak / ELECTRONS
    threshold = THRESHOLD_ELECTRONS * volts_per_electron
    vth = float(np.interp(FIRST_PULSE - 5e-9, time, vthref)) + first.baseline + threshold

    total, devices = read_summary(folder / "noise.txt")
    series_power = sum(value ** 2 for name, value in devices.items() if is_series(name))
    parallel_power = total ** 2 - series_power
    series_sigma = white_sigma(np.sqrt(series_power), band_power(*read_columns(folder / "series_ac.txt")), NOISE_STEP)
    parallel_sigma = white_sigma(np.sqrt(max(parallel_power, 0)), band_power(*read_columns(folder / "parallel_ac.txt")), NOISE_STEP)

    params = {"vthvalue": f"{vth:.6f}", "noisestep": f"{NOISE_STEP}", "seriessigma": f"{series_sigma:.6e}",
              "parallelsigma": f"{parallel_sigma:.6e}"}
    params |= {f"pulse{n}": f"{start}" for n, start in enumerate(PULSES, start=1)}
    run_deck(folder, "hits", ["threshold_core.inc"], params, SECOND)
    time, hit, output = read_columns(folder / "hits.txt", columns=3)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    uniform = np.arange(QUIET[0], QUIET[1], NOISE_STEP / 2)
    return {
        "missed_pulses": missed_pulses(time, hit, vdd / 2, PULSES, HIT_WINDOW),
        "baseline_toggles": baseline_toggles(time, hit, vdd / 2, *QUIET),
        "baseline_mv": first.baseline * 1e3,
        "threshold_mv": threshold * 1e3,
        "injected_rms_mv": float(np.std(np.interp(uniform, time, output))) * 1e3,
        "noise_rms_mv": total * 1e3,
        "series_share_pct": 100 * series_power / total ** 2,
        "gain_mv_per_ke": volts_per_electron * 1e6,
    }, []


if __name__ == "__main__":
    main("threshold", measure)
