"""Figures of the noise bench: ENC at the best trim code, and each block's share of the output noise."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sikel.noise import read_summary, shares  # noqa: E402
from sikel.waveform import MeasurementError, best_code, pulse, read_columns  # noqa: E402

PULSE_START = 100e-9
ELECTRONS = 25000
CODES = range(8)
BLOCKS = ("protection", "preamp", "shaper", "postamp", "discriminator", "bias")


def measure(folder):
    pulses = {code: pulse(*read_columns(folder / f"pulse_{code}_{ELECTRONS}.txt"), PULSE_START) for code in CODES}
    code = best_code({code: pulses[code].tail_signed_pct for code in CODES})
    total, devices = read_summary(folder / f"noise_{code}.txt")
    volts_per_electron = pulses[code].peak / ELECTRONS
    figures = {"enc_e": total / volts_per_electron, "noise_rms_mv": total * 1e3, "trim_code": code}
    for block, share in shares(total, devices, BLOCKS).items():
        figures[f"{block}_share_pct"] = share
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:8]
    return figures, [f"device {name} carries {100 * (value / total) ** 2:.1f} % of the noise power" for name, value in ranked]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, lines = measure(folder)
    except MeasurementError as error:
        print(f"error: noise bench: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
