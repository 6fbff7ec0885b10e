"""Figures of the noise bench: ENC at the best trim code and at every code, and each block's share."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.noise import read_summary, shares  # noqa: E402
from sikel.spice import main  # noqa: E402
from sikel.waveform import best_code, pulse, read_columns  # noqa: E402

PULSE_START = 100e-9
LARGE, SMALL = 25000, 2500
CODES = range(8)
BLOCKS = ("protection", "preamp", "shaper", "postamp", "discriminator", "bias")


def measure(folder):
    def shaped(code, electrons):
        return pulse(*read_columns(folder / f"pulse_{code}_{electrons}.txt"), PULSE_START)

    tails = {code: shaped(code, LARGE).tail_signed_pct for code in CODES}
    code = best_code(tails)
    figures, enc = {}, {}
    for other in CODES:
        total, devices = read_summary(folder / f"noise_{other}.txt")
        volts_per_electron = shaped(other, SMALL).peak / SMALL
        enc[other] = total / volts_per_electron
        figures[f"enc_e_code{other}"] = enc[other]
        if other == code:
            best_total, best_devices = total, devices
            figures["gain_small_mv_per_ke"] = volts_per_electron * 1e6
    # the field's convention: the same noise by the gain of 2,500 electrons as a delta of 1 ns
    delta = pulse(*read_columns(folder / f"delta_{code}_{SMALL}.txt"), PULSE_START)
    figures = {"enc_e": enc[code], "enc_delta_e": best_total / (delta.peak / SMALL),
               "noise_rms_mv": best_total * 1e3, "trim_code": code} | figures
    for block, share in shares(best_total, best_devices, BLOCKS).items():
        figures[f"{block}_share_pct"] = share
    ranked = sorted(best_devices.items(), key=lambda item: -item[1])[:8]
    lines = [f"device {name} carries {100 * (value / best_total) ** 2:.1f} % of the noise power" for name, value in ranked]
    return figures, lines


if __name__ == "__main__":
    main("noise", measure)
